# loop: 36 ps of static phase error from unequal tap swings

The first closed loop at tt settled with the line 36 ps fast. Tap 0 came from a dummy stage driven by the reference buffer's full CMOS swing and swung 0.24 V per side, while tap 4 swung only 0.09 V. The converter took 398 ps from tap 0 and 443 ps from tap 4, and the loop took up that difference in the line.

The line stage was reworked to switch its tail fully, and tap 0 now comes from a second dummy stage, so it is driven like every other tap (0.49 against 0.47 V pp differential at tt). The converter was changed to AC-coupled self-biased inverters so that the tap's common mode no longer moves its delay. Its delay still follows the swing, so equal swings at tap 0 and tap 4 remain the condition for a small error.
