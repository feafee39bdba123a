* start point for the stand-in deck, which has no line to search
.param start_band1=0 start_band0=1 start_vctl=0.9
