* charge pump
.subckt cp up upb dn dnb park ib vpark vctrl vdda vss
* junction areas and perimeters are estimates: as=ad=W*0.40u, ps=pd=2*(W+0.40u) per device

* cascode gate bias
XMB1 vcp ib vss vss sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ one ib unit, 10 uA
XMB2 vcp vcp vdda vdda sg13_hv_pmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ 1.6 uA/um at 1.13 V: the pmos mirrors sit 0.3 V below vdda
XMB3 vcn vcp vdda vdda sg13_hv_pmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ copies XMB2, so no bias loop can rest at zero current
XMB4 vcn vcn vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ 10 uA at 1.25 V: the nmos mirrors sit 0.4 V above vss

* up reference
* The up and dn currents must match to 1 % or so: over a 650 ps overlap every 1 % of
* difference is about 4 ps of static error. XMR1, XMD1, XMR4 and XMU1 set that match.
XMR1 nr ib vss vss sg13_hv_nmos w=8u l=4u m=10 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ the ib unit's W/L at 16 times its area, for the up and dn match
XMR2 vpg vcn nr vss sg13_hv_nmos w=10u l=1u m=6 as=4p ad=4p ps=20.8u pd=20.8u $ as XMD2, so nr sits where nd does
XMR3 vpg vcp pr vdda sg13_hv_pmos w=10u l=0.45u m=8 as=4p ad=4p ps=20.8u pd=20.8u $ 1.25 uA/um, gm/ID 9
XMR4 pr vpg vdda vdda sg13_hv_pmos w=24u l=2u m=10 as=9.6p ad=9.6p ps=48.8u pd=48.8u $ 0.4 uA/um, 480 um2 against XMU1

* up source
XMU1 pu vpg vdda vdda sg13_hv_pmos w=24u l=2u m=10 as=9.6p ad=9.6p ps=48.8u pd=48.8u $ as XMR4
XMU2 xu vcp pu vdda sg13_hv_pmos w=10u l=0.45u m=8 as=4p ad=4p ps=20.8u pd=20.8u $ as XMR3

* dn sink
XMD1 nd ib vss vss sg13_hv_nmos w=8u l=4u m=10 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ as XMR1
XMD2 xd vcn nd vss sg13_hv_nmos w=10u l=1u m=6 as=4p ad=4p ps=20.8u pd=20.8u $ 1.7 uA/um, gm/ID 10; long, so nd holds from 0.7 to 1.7 V

* up steering, cut from vctrl by park
XMS1 yup gup xu vdda sg13_hv_pmos w=10u l=0.45u as=4p ad=4p ps=20.8u pd=20.8u $ 1.5 kohm at 1.7 V (ss), leaves the cascode 0.18 V
XMS2 yud gupd xu vdda sg13_hv_pmos w=10u l=0.45u as=4p ad=4p ps=20.8u pd=20.8u $ as XMS1
XMS3 yup gupd yup vdda sg13_hv_pmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u $ half of XMS1
XMS4 yud gup yud vdda sg13_hv_pmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u $ half of XMS2; gup and gupd carry equal loads
XMS12 vctrl park yup vdda sg13_hv_pmos w=20u l=0.45u as=8p ad=8p ps=40.8u pd=40.8u $ static, 0.85 kohm at 1.7 V (ss)
XMS13 dump vss yud vdda sg13_hv_pmos w=20u l=0.45u as=8p ad=8p ps=40.8u pd=40.8u $ copies XMS12, so both paths share the current evenly
XMS14 dump parkb xu vdda sg13_hv_pmos w=10u l=0.45u as=4p ad=4p ps=20.8u pd=20.8u $ takes the up current while parked

* dn steering, cut from vctrl by park
XMS5 ydn dn xd vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u $ 0.55 kohm at 0.7 V (ss)
XMS6 ydd dnb xd vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u $ as XMS5
XMS7 ydn dnb ydn vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ half of XMS5
XMS8 ydd dn ydd vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ half of XMS6; dn and dnb carry equal loads
XMS9 vctrl parkb ydn vss sg13_hv_nmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ static, 0.3 kohm at 0.7 V (ss)
XMS10 dump vdda ydd vss sg13_hv_nmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ copies XMS9, so both paths share the current evenly
XMS11 dump park xd vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ takes the dn current while parked

* park inverter
XML1 parkb park vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ static
XML2 parkb park vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ static

* up gates
* The up pair needs one inversion more than the dn pair. These inverters load up and upb as the
* dn switches load dn and dnb. At 6u/12u the static phase error stays within 10 ps at tt, ss and ff.
XMJ1 gup up vss vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ 35 fF of switch and dummy; sets the balance, see above
XMJ2 gup up vdda vdda sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ twice the nmos for equal edges
XMJ3 gupd upb vss vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMJ1
XMJ4 gupd upb vdda vdda sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u $ as XMJ2

* park switch
XMP1 vctrl park vpark vss sg13_hv_nmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ with XMP2 well under the 1 kohm of vpark
XMP2 vctrl parkb vpark vdda sg13_hv_pmos w=32u l=0.45u as=12.8p ad=12.8p ps=64.8u pd=64.8u $ as XMP1

* dump buffer
* Both input pairs fold into one cascode output, so the gain stays high from 0.7 to 1.7 V and
* dump follows vctrl within 3 mV. A dump offset tilts the current split while both switches of
* a pair conduct, which shows directly as static phase error.
XMF1 tn ib vss vss sg13_hv_nmos w=2u l=1u m=2 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ two ib units, 20 uA
XMF2 fa1 vctrl tn vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u $ 0.5 uA/um, gm/ID 13
XMF3 fa2 dump tn vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u $ as XMF2
XMF4 tp vpg vdda vdda sg13_hv_pmos w=12u l=1u m=2 as=4.8p ad=4.8p ps=24.8u pd=24.8u $ two pmos mirror units, 20 uA
XMF5 fb1 vctrl tp tp sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u $ 0.25 uA/um, gm/ID 12; own well for headroom
XMF6 fb2 dump tp tp sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u $ as XMF5
XMF7 fa1 vpg vdda vdda sg13_hv_pmos w=12u l=1u m=3 as=4.8p ad=4.8p ps=24.8u pd=24.8u $ three units, 30 uA, more than XMF2 can take
XMF8 fa2 vpg vdda vdda sg13_hv_pmos w=12u l=1u m=3 as=4.8p ad=4.8p ps=24.8u pd=24.8u $ as XMF7
XMF9 fo vcp fa1 vdda sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ the current density of XMU2, so vcp suits it
XMF10 dump vcp fa2 vdda sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ as XMF9
XMF11 fo vcn fb1 vss sg13_hv_nmos w=18u l=1u as=7.2p ad=7.2p ps=36.8u pd=36.8u $ the current density of XMD2, so vcn suits it
XMF12 dump vcn fb2 vss sg13_hv_nmos w=18u l=1u as=7.2p ad=7.2p ps=36.8u pd=36.8u $ as XMF11
XMF13 fb1 fo vss vss sg13_hv_nmos w=2u l=1u m=3 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ ib units at 10 uA, so vcn leaves them 0.4 V
XMF14 fb2 fo vss vss sg13_hv_nmos w=2u l=1u m=3 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ as XMF13
XCD dump vss cap_cmim w=63u l=63u $ 6 pF, so the charge of the switch overlaps barely moves dump
.ends cp
