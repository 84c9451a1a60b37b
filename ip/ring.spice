* eight-stage ring
.subckt ring b0 b0b b1 b1b b2 b2b vbn vbp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n vdda vss

* one crossing closes the loop, so that eight stages make half a period
X0 ph7n ph7p ph0p ph0n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X1 ph0p ph0n ph1p ph1n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X2 ph1p ph1n ph2p ph2n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X3 ph2p ph2n ph3p ph3n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X4 ph3p ph3n ph4p ph4n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X5 ph4p ph4n ph5p ph5n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X6 ph5p ph5n ph6p ph6n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
X7 ph6p ph6n ph7p ph7n vbn vbp b0 b0b b1 b1b b2 b2b vdda vss ring_stage
.ends ring
