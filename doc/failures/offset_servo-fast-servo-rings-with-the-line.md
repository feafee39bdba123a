# offset_servo: a fast servo rings with the line's start

With a W=100 L=1 pair, about 0.5 uA of tail and 0.5 pF, the servo's bandwidth was about 9 MHz. The nominal taps testbench at tt read a spacing error of 5.2 ps after 50 periods (run taps-s2-nom) and 13.9 ps after 80 (run taps-s3-nom), where the tap shifts grew along the line (0.0, -3.0, -6.6 and -9.9 ps at taps 1 to 4). Six mismatch samples read 9.7 to 61.3 ps after 80 periods (run taps-s3-mm6).

The line's start drives the taps' means to several hundred mV in the first ten periods (tap 4 reached +452 mV at period 4 in run taps-s2-nom), and a servo that follows that moves its trim by up to 25 mV. It then settles together with the coupling networks, which ring for tens of periods, and the two do not settle within the run. The same servo broke the line testbench at ss (run line-s2-ss): its ten-period runs at the slow ends of bands 0 and 1 found no crossing of tap 4, because the servo had pushed the small slow-end swings off their zero crossing.

The servo is therefore made slow (about 1 MHz and 0.05 mV/ns of slew), so that the operating point's static null carries most of the correction and the start cannot move it far.
