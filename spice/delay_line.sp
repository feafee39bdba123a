* delay_line: two dummy stages, four stages, end load, a bank on every tap

.subckt delay_line vdd vss inp inn vbn band1 band0 tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n

* Two dummy stages make tap 0. The first takes the buffer's full CMOS swing, so
* the second, and with it tap 0, is driven like every stage of the line.
xdummy1 vdd vss inp inn prep pren vbn delay_stage
xbankpre vdd vss prep pren band1 band0 load_bank
xdummy2 vdd vss prep pren tap0p tap0n vbn delay_stage

* line
xstage1 vdd vss tap0p tap0n tap1p tap1n vbn delay_stage
xstage2 vdd vss tap1p tap1n tap2p tap2n vbn delay_stage
xstage3 vdd vss tap2p tap2n tap3p tap3n vbn delay_stage
xstage4 vdd vss tap3p tap3n tap4p tap4n vbn delay_stage

* end load keeps tap 4 like the others
xend vdd vss tap4p tap4n endp endn vbn delay_stage
xbankend vdd vss endp endn band1 band0 load_bank

* banks
xbank0 vdd vss tap0p tap0n band1 band0 load_bank
xbank1 vdd vss tap1p tap1n band1 band0 load_bank
xbank2 vdd vss tap2p tap2n band1 band0 load_bank
xbank3 vdd vss tap3p tap3n band1 band0 load_bank
xbank4 vdd vss tap4p tap4n band1 band0 load_bank

.ends delay_line
