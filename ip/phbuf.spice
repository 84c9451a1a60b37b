* phase buffer
.subckt phbuf inp inn out ib vdda vddl vss

* level shift
* 24 fF caps put half the ring swing on the bases and keep each ring node near 18 fF
XCip inp bp cap_cmim w=4u l=4u
XCin inn bn cap_cmim w=4u l=4u
* 30 kohm: the bases droop between edges at 0.6 GHz, but the pair stays switched
XRbp vb bp vss rppd w=0.5u l=57u
XRbn vb bn vss rppd w=0.5u l=57u

* base bias
* vb sits 0.6 V (60 kohm at one unit) below vdda, so the collectors can swing 0.66 V while no npn
* sees more than 1.6 V. With ib off, vb rises to vdda and every npn is cut off.
XRx vdda vb vss rppd w=0.5u l=115u
XQb vb vb eb vss npn13G2 Nx=1
XMb eb ib vss vss sg13_hv_nmos w=2u l=1u m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair
* 4 separate Nx=1 instances a side, so the kit's area draw averages over four
XQp1 cp bp tail vss npn13G2 Nx=1
XQp2 cp bp tail vss npn13G2 Nx=1
XQp3 cp bp tail vss npn13G2 Nx=1
XQp4 cp bp tail vss npn13G2 Nx=1
XQn1 cn bn tail vss npn13G2 Nx=1
XQn2 cn bn tail vss npn13G2 Nx=1
XQn3 cn bn tail vss npn13G2 Nx=1
XQn4 cn bn tail vss npn13G2 Nx=1
* 250 uA, 25 units: 62 uA an instance when on, fT about 70 GHz (npn_ft.csv)
XMt tail ib vss vss sg13_hv_nmos w=2u l=1u m=25 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* collector loads
* 2.6 kohm, 10 squares (passives.csv): 0.66 V full swing
XRcp vdda cp vss rppd w=1u l=10u
XRcn vdda cn vss rppd w=1u l=10u

* output coupling
* 97 fF against about 12 fF at xa: 0.43 V at the first inverter at 1.25 GHz
XCc cp xa cap_cmim w=8u l=8u
* 150 kohm self-bias holds xa at the mean of x1; 16 ns time constant
XRf x1 xa vss rhigh w=0.5u l=55u

* output inverters
* junction areas from W x 0.34u (lv) and W x 0.40u (hv) are a layout estimate
* PMOS about 3 times the NMOS: equal rise and fall delay at ss and -40 C
XMi1n x1 xa vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMi1p x1 xa vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* light second stage so that the first one slews fast
XMi2n x2 x1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMi2p x2 x1 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fan-out 4 into the 50 fF load
XMi3n out x2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMi3p out x2 vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends phbuf
