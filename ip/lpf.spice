* loop filter
.subckt lpf vctrl vss
* About 6 MHz of unity gain at tt with the measured 550 to 560 MHz/V and 93 uA, 61 degrees
* with the sampling delay. The top of the window keeps the settling short.
XR1 vctrl mid vss rppd w=1u l=28.6u $ 7.4 kohm
XC1a mid vss cap_cmim w=60u l=60u $ four of 5.4 pF, 21.6 pF for the zero at 1.0 MHz
XC1b mid vss cap_cmim w=60u l=60u
XC1c mid vss cap_cmim w=60u l=60u
XC1d mid vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=19u l=19u $ 0.54 pF, C1/40
.ends lpf
