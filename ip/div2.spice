* CML divide-by-2
.subckt div2 ckp ckn qp qn ib vdda vss

* hv junctions: as=ad=W*0.40u, ps=pd=2*(W+0.40u), an estimate per finger

* clock level shift
XQfp vdda ckp fp vss npn13G2 Nx=1 $ 60 uA, fT near 65 GHz (npn_ft.csv)
XQfn vdda ckn fn vss npn13G2 Nx=1 $ as XQfp
XMfp fp ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 6 units, 60 uA: fp falls in 80 to 100 ps (20 to 80 %) at 2.2 GHz
XMfn fn ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ as XMfp
Cwire_fp fp vss 10f
Cwire_fn fn vss 10f

* master latch, tracks while ckp is high
XRmp vdda mp vss rppd w=1u l=4.2u $ about 1.2 kohm: 0.35 V swing at 0.3 mA
XRmn vdda mn vss rppd w=1u l=4.2u $ as XRmp
XQmtp mp qp mt vss npn13G2 Nx=1 $ 0.3 mA, fT near 200 GHz: the loads set the speed
XQmtn mn qn mt vss npn13G2 Nx=1 $ as XQmtp
XQmhp mp mn mh vss npn13G2 Nx=1 $ as XQmtp
XQmhn mn mp mh vss npn13G2 Nx=1 $ as XQmtp
XQmcp mt fp mtail vss npn13G2 Nx=1 $ as XQmtp
XQmcn mh fn mtail vss npn13G2 Nx=1 $ as XQmtp
XMm mtail ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=30 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 0.3 mA: 80 to 100 ps a latch (cml_delay.csv), under half of 227 ps at 2.2 GHz
Cwire_mp mp vss 10f
Cwire_mn mn vss 10f

* slave latch, tracks while ckn is high
XRsp vdda qp vss rppd w=1u l=4.2u $ as XRmp
XRsn vdda qn vss rppd w=1u l=4.2u $ as XRmp
XQstp qn mp st vss npn13G2 Nx=1 $ as XQmtp
XQstn qp mn st vss npn13G2 Nx=1 $ as XQmtp
XQshp qp qn sh vss npn13G2 Nx=1 $ as XQmtp
XQshn qn qp sh vss npn13G2 Nx=1 $ as XQmtp
XQscp st fn stail vss npn13G2 Nx=1 $ as XQmtp
XQscn sh fp stail vss npn13G2 Nx=1 $ as XQmtp
XMs stail ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=30 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ as XMm
Cwire_qp qp vss 50f
Cwire_qn qn vss 50f
.ends div2
