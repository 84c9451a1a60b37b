* CML to CMOS converter
.subckt cml2cmos inp inn out ib vdda vddl vss

* level shift
* 24 fF caps put half the CML swing on the bases, as in phbuf
XCip inp bp cap_cmim w=4u l=4u
XCin inn bn cap_cmim w=4u l=4u
* 60 kohm, twice phbuf's, for the 1.7 ns half periods at 0.3 GHz
XRbp vb bp vss rppd w=0.5u l=115u
XRbn vb bn vss rppd w=0.5u l=115u

* base bias
* vb 0.6 V below vdda as in phbuf; with ib off every npn is cut off
XRx vdda vb vss rppd w=0.5u l=115u
XQb vb vb eb vss npn13G2 Nx=1
XMb eb ib vss vss sg13_hv_nmos w=2u l=1u m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair
* the divider's edges set no phase spacing; 4 instances a side keep phbuf's input stage
XQp1 cp bp tail vss npn13G2 Nx=1
XQp2 cp bp tail vss npn13G2 Nx=1
XQp3 cp bp tail vss npn13G2 Nx=1
XQp4 cp bp tail vss npn13G2 Nx=1
XQn1 cn bn tail vss npn13G2 Nx=1
XQn2 cn bn tail vss npn13G2 Nx=1
XQn3 cn bn tail vss npn13G2 Nx=1
XQn4 cn bn tail vss npn13G2 Nx=1
* 150 uA, 15 units: at most 1.1 GHz and about 5 fF to drive
XMt tail ib vss vss sg13_hv_nmos w=2u l=1u m=15 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* collector loads
* Wire loads are estimates for a compact cell: 5 fF on the collectors, 3 fF on the short
* low-voltage nets.
* 4.4 kohm, 16.7 squares (passives.csv): 0.66 V swing as in phbuf
XRcp vdda cp vss rppd w=1u l=16.7u
XRcn vdda cn vss rppd w=1u l=16.7u
Cwire_cp cp vss 5f
Cwire_cn cn vss 5f

* output coupling
* 97 fF against about 12 fF at xa
XCc cp xa cap_cmim w=8u l=8u
* 220 kohm self-bias; 24 ns time constant
XRf x1 xa vss rhigh w=0.5u l=81u
Cwire_xa xa vss 3f

* output inverters
* junction areas from W x 0.34u (lv) and W x 0.40u (hv) are a layout estimate
* first stage as in phbuf
XMi1n x1 xa vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMi1p x1 xa vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMi2n x2 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2p x2 x1 vddl vddl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cwire_x1 x1 vss 3f
Cwire_x2 x2 vss 3f
* about 5 fF of TSPC clock input
XMi3n out x2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p out x2 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cml2cmos
