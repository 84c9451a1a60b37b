* phase buffer
.subckt phbuf inp inn out ib vdda vddl vss

* level shift
XCip inp bp cap_cmim w=4u l=4u $ 24 fF, about 80 % of the ring swing reaches the base of one emitter
XCin inn bn cap_cmim w=4u l=4u $ matches XCip
XRbp vb bp vss rppd w=0.5u l=57u $ 30 k, the bases droop little within a half period
XRbn vb bn vss rppd w=0.5u l=57u $ matches XRbp

* base bias
* With ib off, vb rises to vdda and every npn is cut off.
XRx vdda vb vss rppd w=0.5u l=172u $ 90 k at one unit puts vb 0.9 V below vdda, so stage 1 never saturates
XQb vb vb eb vss npn13G2 Nx=1 $ one Vbe, tracks the pair
XMb eb ib vss vss sg13_hv_nmos w=2u l=1u m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ one bias unit

* input pair
* One emitter a side: the kit draws one area factor an instance, and its Vbe offset is small
* against the sharp edge that stage 2 sees.
XQ1 c1n bp t1 vss npn13G2 Nx=1 $ 75 uA, fT about 80 GHz (npn_ft.csv)
XQ2 c1p bn t1 vss npn13G2 Nx=1 $ matches XQ1
XMt1 t1 ib vss vss sg13_hv_nmos w=2u l=1u m=15 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 150 uA
XRcm vdda top vss rppd w=1u l=7.6u $ 2 k, drops stage 2's bases 0.3 V, so stage 1 stays under 1.6 V
XR1p top c1p vss rppd w=1u l=3.8u $ 1 k, 0.15 V swing switches stage 2 fully
XR1n top c1n vss rppd w=1u l=3.8u $ matches XR1p
* wire loads, estimated for a compact cell
Cwire_c1p c1p vss 5f
Cwire_c1n c1n vss 5f

* second stage
* The load is kept low, because the area draw of each npn moves its own and the next stage's
* junction capacitance, and the delay moves by that change times the load (1.4 ps at 2.8 k).
XQ3 c2n c1p t2 vss npn13G2 Nx=1 $ 150 uA, fT about 130 GHz
XQ4 c2p c1n t2 vss npn13G2 Nx=1 $ matches XQ3
XMt2 t2 ib vss vss sg13_hv_nmos w=2u l=1u m=30 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 300 uA
XR2p vdda c2p vss rppd w=1u l=6.1u $ 1.6 k, 0.48 V swing
XR2n vdda c2n vss rppd w=1u l=6.1u $ matches XR2p
XCd c2p vss cap_cmim w=3.2u l=3.2u $ 15 fF, the load that XCc and the inverter put on c2n
Cwire_c2p c2p vss 5f
Cwire_c2n c2n vss 5f

* output coupling
XCc c2n xa cap_cmim w=8u l=8u $ 97 fF against about 20 fF at xa
XRf x1 xa vss rhigh w=0.5u l=18u $ 50 k self-bias, 6 ns time constant, so the bench reads after 22 ns
Cwire_xa xa vss 3f

* output inverters
* Each device is 8 separate instances, because the kit draws a 2 nm length offset an instance
* whatever its width. Junction areas are W x 0.34u, a layout estimate.
XMi1n0 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u $ 3 um, large enough for 5 mV of trip-point mismatch
XMi1n1 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n2 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n3 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n4 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n5 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n6 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1n7 x1 xa vss vss sg13_lv_nmos w=0.375u l=0.13u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMi1p0 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u $ about 2.3 times the NMOS, equal rise and fall
XMi1p1 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p2 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p3 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p4 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p5 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p6 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
XMi1p7 x1 xa vddl vddl sg13_lv_pmos w=0.875u l=0.13u as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
Cwire_x1 x1 vss 3f
XMi2n0 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fan-out about 2 from the first stage
XMi2n1 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n2 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n3 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n4 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n5 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n6 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n7 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p0 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the first stage
XMi2p1 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p2 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p3 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p4 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p5 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p6 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMi2p7 x2 x1 vddl vddl sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwire_x2 x2 vss 3f
XMi3n0 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the 50 fF lane sampler and its wire
XMi3n1 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n2 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n3 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n4 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n5 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n6 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3n7 out x2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3p0 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMi3p1 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p2 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p3 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p4 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p5 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p6 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p7 out x2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends phbuf
