* bandgap and bias lines
.subckt bias vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda vss

* bandgap core
* Junction areas and perimeters are estimated per finger from W and a 0.40u diffusion.
XMpa vref ga vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u $ 20 uA, 2 uA/um (mos_gmid.csv): Vsg 1.18 V leaves 1.2 V of headroom at 2.375 V
XMpb vb ga vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u $ matches XMpa
XRa vref qa vss rppd w=1u l=63u $ Ra/R1 = 6.3: npn13G2 Vbe falls only 1.2 mV/K, so the flat point is 1.06 V
XRb vb qb vss rppd w=1u l=73u $ Ra plus R1, with Vt ln 8 = 54 mV across R1 (2.7 k) for 20 uA
XQa1 qa qa vss vss npn13G2 Nx=1 $ 5 uA each (npn_ft.csv: Vbe 0.71 V); four instances average the per-instance mismatch
XQa2 qa qa vss vss npn13G2 Nx=1
XQa3 qa qa vss vss npn13G2 Nx=1
XQa4 qa qa vss vss npn13G2 Nx=1
XQb1 qb qb vss vss npn13G2 Nx=8 $ 8:1 emitter area
XQb2 qb qb vss vss npn13G2 Nx=8
XQb3 qb qb vss vss npn13G2 Nx=8
XQb4 qb qb vss vss npn13G2 Nx=8

* core amplifier
XM1a d1 vb t1 vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u $ 0.5 uA/um keeps the tail at 0.23 V or more (ss, -40 C)
XM1b ga vref t1 vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
XM1c d1 d1 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u $ core source density, so ga rests where the core needs it
XM1d ga d1 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u
XM1t t1 nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1 as=2p ad=2p ps=10.8u pd=10.8u $ 10 uA
XC1 ga vdda cap_cmim w=20u l=20u $ 0.6 pF, 93 degrees

* amplifier tails
* Take the tail current from a resistor on vdda, not from the core. No amplifier node then
* floats while the core is off, which the operating point needs at -40 C.
XRnb vdda nb vss rppd w=0.5u l=163u $ 1.7 V across 85 k
XMnb nb nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u $ 20 uA, 2 uA/um

* start-up
XMs2 kick vss vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 m=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ about 1 uA, lost against XMs3 once vref is up
XMs3 kick vref vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ trips near 0.8 V
XMs1 ga kick vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ outpulls the 5 uA amplifier output

* reference current
* The loop lifts vref by 1.135 to vbg, so the lines and vsw work from 1.2 V.
XM2a d2 tap t2 vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u $ as XM1a
XM2b gi vref t2 vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
XM2c d2 d2 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u $ line source density
XM2d gi d2 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u
XM2t t2 nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1 as=2p ad=2p ps=10.8u pd=10.8u $ 10 uA
XC2 gi vdda cap_cmim w=40u l=40u $ 2.4 pF, 73 degrees at tt and 67 at ff and -40 C
XMpx vbg gi vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=4 as=2p ad=2p ps=10.8u pd=10.8u $ 40 uA, 4 units of 10 uA
XRg1 vbg tap vss rppd w=1u l=13.9u $ 30.8 k in all: 40 uA at 1.2 V less the lift the line sources get from their lower drains
XRg2 tap vss vss rppd w=1u l=102.6u

* line sources
XMpcp ib_cp gi vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=4 as=2p ad=2p ps=10.8u pd=10.8u $ 40 uA
XMpring ib_ring gi vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=4 as=2p ad=2p ps=10.8u pd=10.8u $ 40 uA
XMpdiv ib_div gi vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=4 as=2p ad=2p ps=10.8u pd=10.8u $ 40 uA
XMpbuf ib_buf gi vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=8 as=2p ad=2p ps=10.8u pd=10.8u $ 80 uA to charge 480 unit gates quickly

* line references
XMncp ib_cp ib_cp vss vss sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 4 units of 10 uA
XMnring ib_ring ib_ring vss vss sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 4 units
XMndiv ib_div ib_div vss vss sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 4 units
XMnbuf ib_buf ib_buf vss vss sg13_hv_nmos w=2u l=1u ng=1 m=8 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 8 units against several pF of gates

* swing reference
* The driver is a PMOS with its source on vsw, so its gate sits near 1.2 V and the
* amplifier keeps its headroom at 2.375 V. All of its current still flows through Rs.
XM3a d3 vs s3a vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u $ as XM1a
XM3b gs vbg s3b vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
XR3a s3a t3 vss rppd w=0.5u l=52u $ 27 k cuts gm to 25 uS, so 10 uA slews five times faster at the same crossover
XR3b s3b t3 vss rppd w=0.5u l=52u
XM3c d3 d3 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u $ as XM2c
XM3d gs d3 vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 m=1 as=1p ad=1p ps=5.8u pd=5.8u
XM3t t3 nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1 as=2p ad=2p ps=10.8u pd=10.8u $ 10 uA
XMsw vs gs vsw vsw sg13_hv_pmos w=20u l=1u ng=1 m=1 as=8p ad=8p ps=40.8u pd=40.8u $ 2 uA/um at 40 uA, Vsd 1 V
XRs vdda vsw vss rppd w=1u l=27.8u $ 7.5 k (264 ohm a square, passives.csv), 0.3 V at 40 uA
XRsv vs vss vss rppd w=1u l=112u $ four times the squares of Rs
XC3 gs vs cap_cmim w=15u l=15u $ Miller, 73 to 76 degrees; tied to vdda it would drag gs up with the supply ramp

* park follower
XM4a d4 vpark t4 vss sg13_hv_nmos w=10u l=1u ng=1 m=2 as=4p ad=4p ps=20.8u pd=20.8u $ as XM1a at 20 uA
XM4b o4 vbg t4 vss sg13_hv_nmos w=10u l=1u ng=1 m=2 as=4p ad=4p ps=20.8u pd=20.8u
XM4c d4 d4 vdda vdda sg13_hv_pmos w=5u l=1u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u $ 1 uA/um, a 1/20 replica of XM4p
XM4d o4 d4 vdda vdda sg13_hv_pmos w=5u l=1u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u
XM4t t4 nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=2 as=2p ad=2p ps=10.8u pd=10.8u $ 20 uA
XM4p vpark o4 vdda vdda sg13_hv_pmos w=5u l=1u ng=1 m=40 as=2p ad=2p ps=10.8u pd=10.8u $ 200 uA, sources far more on demand
XM4n vpark nb vss vss sg13_hv_nmos w=5u l=1u ng=1 m=20 as=2p ad=2p ps=10.8u pd=10.8u $ 200 uA sink, 170 uA at the slow corner
XC4 o4 z4 cap_cmim w=22u l=22u $ 0.74 pF, 63 degrees or more with the parked filter
XR4 z4 vpark vss rppd w=1u l=4u $ 1 k, near 1/gm of XM4p, nulls the right-half-plane zero

* operating point guess
* Seed the solver near the working point. Without it, ngspice's gmin and source stepping fail
* at -40 C and the run falls back to an unsettled transient operating point.
.nodeset v(vref)=1.06 v(vb)=1.06 v(ga)=1.3 v(d1)=1.34 v(t1)=0.29 v(kick)=0.01
.nodeset v(nb)=0.81 v(gi)=1.31 v(d2)=1.34 v(t2)=0.29 v(tap)=1.06 v(vbg)=1.2
.nodeset v(ib_cp)=0.92 v(ib_ring)=0.92 v(ib_div)=0.92 v(ib_buf)=0.92
.nodeset v(gs)=1.19 v(d3)=1.34 v(t3)=0.28 v(s3a)=0.41 v(s3b)=0.41 v(vs)=1.2 v(vsw)=2.2
.nodeset v(o4)=1.61 v(d4)=1.62 v(t4)=0.41 v(vpark)=1.2 v(z4)=1.2
.ends bias
