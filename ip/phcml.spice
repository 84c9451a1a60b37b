* phase buffer front end
.subckt phcml inp inn out ib vdda vss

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
XRcm vdda top vss rppd w=1u l=9.5u $ 2.5 k, drops stage 2's bases 0.38 V, so stage 1 stays under 1.6 V through a ring common-mode dip
XR1p top c1p vss rppd w=1u l=3.8u $ 1 k, 0.15 V swing switches stage 2 fully
XR1n top c1n vss rppd w=1u l=3.8u $ matches XR1p
* wire loads, estimated for a compact cell
Cwire_c1p c1p vss 5f
Cwire_c1n c1n vss 5f

* second stage
* The load is kept low, because the area draw of each npn moves its own and the next stage's
* junction capacitance, and the delay moves by that change times the load (1.4 ps at 2.8 k).
XQ3 out c1p t2 vss npn13G2 Nx=1 $ 150 uA, fT about 130 GHz
XQ4 c2p c1n t2 vss npn13G2 Nx=1 $ matches XQ3
XMt2 t2 ib vss vss sg13_hv_nmos w=2u l=1u m=30 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 300 uA
XR2p vdda c2p vss rppd w=1u l=6.1u $ 1.6 k, 0.48 V swing
XR2n vdda out vss rppd w=1u l=6.1u $ matches XR2p
XCd c2p vss cap_cmim w=3.2u l=3.2u $ 15 fF, the load that phcmos puts on out
Cwire_c2p c2p vss 5f
Cwire_out out vss 5f
.ends phcml
