* phase buffer output stand-in
* Frequency benches put this in place of phcmos: the ring sees only the front end's input, and
* the front end's output load moves the ring's period by a few parts in 1e5.
.subckt phload in vss
XC in vss cap_cmim w=3.2u l=3.2u $ 15 fF, as XCd in phcml
.ends phload
