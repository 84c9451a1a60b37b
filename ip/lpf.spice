* loop filter
.subckt lpf vctrl vss
* The pump's small-signal gain near lock is about 105 uA, 1.15 times Icp, so R1 is set for
* 3.5 to 7.5 MHz of unity gain over every band's measured gain, with the sampling delay.
XR1 vctrl mid vss rppd w=1u l=26u $ 6.7 kohm
XC1a mid vss cap_cmim w=60u l=60u $ four of 5.4 pF and one of 2.4 pF, 24 pF for the zero at 1.0 MHz
XC1b mid vss cap_cmim w=60u l=60u
XC1c mid vss cap_cmim w=60u l=60u
XC1d mid vss cap_cmim w=60u l=60u
XC1e mid vss cap_cmim w=40u l=40u
XC2 vctrl vss cap_cmim w=20u l=20u $ 0.6 pF, C1/40
.ends lpf
