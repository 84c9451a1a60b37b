* divider input dummy
.subckt div2load ckp ckn ib vdda vss

* hv junctions: as=ad=W*0.40u, ps=pd=2*(W+0.40u), an estimate per finger

* clock level shift, the same as in div2
XQfp vdda ckp fp vss npn13G2 Nx=1 $ as div2
XQfn vdda ckn fn vss npn13G2 Nx=1 $ as div2
XMfp fp ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 60 uA, as div2
XMfn fn ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 60 uA, as div2
Cwire_fp fp vss 10f
Cwire_fn fn vss 10f
.ends div2load
