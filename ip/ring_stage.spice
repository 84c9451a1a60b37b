* ring stage
.subckt ring_stage inp inn outp outn vbn vbp b0 b0b b1 b1b b2 b2b vdda vss

* switching pair, four instances a side for phase matching
XQp1 outn inp tail vss npn13G2 Nx=1
XQp2 outn inp tail vss npn13G2 Nx=1
XQp3 outn inp tail vss npn13G2 Nx=1
XQp4 outn inp tail vss npn13G2 Nx=1
XQn1 outp inn tail vss npn13G2 Nx=1
XQn2 outp inn tail vss npn13G2 Nx=1
XQn3 outp inn tail vss npn13G2 Nx=1
XQn4 outp inn tail vss npn13G2 Nx=1

* tail
XQt tail vbn em vss npn13G2 Nx=1
XRe em vss vss rppd w=1u l=2.3u

* loads
XRp outp vdda vss rppd w=1u l=2.3u
XRn outn vdda vss rppd w=1u l=2.3u
XMp outp vbp vdda vdda sg13_hv_pmos w=6u l=0.45u m=3 as=2.4p ad=2.4p ps=12.8u pd=12.8u
XMn outn vbp vdda vdda sg13_hv_pmos w=6u l=0.45u m=3 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* band capacitors, 1 2 4 units a side
XC0p outp c0p cap_cmim w=4u l=4u
XC0n outn c0n cap_cmim w=4u l=4u
XS0p c0p b0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XS0n c0n b0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XU0p vdda b0b c0p vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU0n vdda b0b c0n vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XC1p outp c1p cap_cmim w=5.66u l=5.66u
XC1n outn c1n cap_cmim w=5.66u l=5.66u
XS1p c1p b1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XS1n c1n b1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XU1p vdda b1b c1p vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1n vdda b1b c1n vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XC2p outp c2p cap_cmim w=8u l=8u
XC2n outn c2n cap_cmim w=8u l=8u
XS2p c2p b2 vss vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XS2n c2n b2 vss vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XU2p vdda b2b c2p vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2n vdda b2b c2n vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* wire loads
Cwire_outp outp vss 50f
Cwire_outn outn vss 50f
Cwire_tail tail vss 10f
.ends ring_stage
