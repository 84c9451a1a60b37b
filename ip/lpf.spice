* loop filter
.subckt lpf vctrl vss
* The pump's small-signal gain near lock is about 170 uA, 1.8 times Icp, so R1 is set for
* 3.5 to 7.5 MHz of unity gain over every band's measured gain, with the sampling delay.
XR1 vctrl mid vss rppd w=1u l=16.6u $ 4.3 kohm
XC1a mid vss cap_cmim w=60u l=60u $ seven of 5.4 pF, 37.8 pF for the zero at 1.0 MHz
XC1b mid vss cap_cmim w=60u l=60u
XC1c mid vss cap_cmim w=60u l=60u
XC1d mid vss cap_cmim w=60u l=60u
XC1e mid vss cap_cmim w=60u l=60u
XC1f mid vss cap_cmim w=60u l=60u
XC1g mid vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=25u l=25u $ 0.95 pF, C1/40
.ends lpf
