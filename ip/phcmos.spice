* phase buffer output stage
.subckt phcmos in out avl avr vddl vss

* output coupling
XCc in xa cap_cmim w=8u l=8u $ 97 fF against about 30 fF at xa
XRf x1 xa vss rhigh w=0.5u l=18u $ 50 k self-bias, 6 ns time constant, so the bench reads after 22 ns
Cwire_xa xa vss 3f

* output inverters
* Each device is two instances. The kit draws a 2 nm length offset and a 4 nm width offset once
* an instance whatever m is, so two instances at twice the minimum length match eight at the
* minimum on every mismatch term. Junction areas are W x 0.34u, a layout estimate.
XMi1n0 x1 xa vss vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 3 um at 0.26 um, 4.4 mV of trip-point mismatch
XMi1n1 x1 xa vss vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMi1p0 x1 xa vddl vddl sg13_lv_pmos w=3.5u l=0.26u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ about 2.3 times the NMOS, equal rise and fall
XMi1p1 x1 xa vddl vddl sg13_lv_pmos w=3.5u l=0.26u as=1.19p ad=1.19p ps=7.68u pd=7.68u
Cwire_x1 x1 vss 3f
XMi2n0 x2 x1 vss vss sg13_lv_nmos w=1.2u l=0.26u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fan-out about 2 from the first stage
XMi2n1 x2 x1 vss vss sg13_lv_nmos w=1.2u l=0.26u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMi2p0 x2 x1 vddl vddl sg13_lv_pmos w=2.8u l=0.26u as=0.952p ad=0.952p ps=6.28u pd=6.28u $ as the first stage
XMi2p1 x2 x1 vddl vddl sg13_lv_pmos w=2.8u l=0.26u as=0.952p ad=0.952p ps=6.28u pd=6.28u
Cwire_x2 x2 vss 3f

* phase averaging
* The links join the second inverters' outputs, where the front end's and the first two
* inverters' random delays have all arrived. At the first inverter's input they tie the
* self-biased inputs together at dc, which spreads each inverter's trip-point offset into its
* delay (2.5 ps against 2.4 ps without links). Half of each link sits in either buffer.
XRal x2 avl vss rppd w=2u l=1.9u $ 250 ohm, half of a 500 ohm link against the second inverter's few kohm
XRar x2 avr vss rppd w=2u l=1.9u $ matches XRal

* output driver
* Its spread is left unaveraged and is most of what the links leave (about 1 ps at tt).
XMi3n0 out x2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 50 fF lane sampler and its wire
XMi3n1 out x2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi3p0 out x2 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XMi3p1 out x2 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends phcmos
