* loop filter
.subckt lpf vctrl vss
* zero near 1 MHz with R1 C1; C2 at C1/40 takes the ripple
XR1 vctrl mid vss rppd w=1u l=37.9u
XC1a mid vss cap_cmim w=51.3u l=51.3u
XC1b mid vss cap_cmim w=51.3u l=51.3u
XC1c mid vss cap_cmim w=51.3u l=51.3u
XC1d mid vss cap_cmim w=51.3u l=51.3u
XC2 vctrl vss cap_cmim w=16.2u l=16.2u
.ends lpf
