# Pirlane logic

The logic starts the PLL, picks the ring's band and watches lock. It is synthesisable
SystemVerilog for the kit's standard cells, clocked by the reference (clk_ref, 125 MHz) except
for a small part in the feedback clock domain (clk_fb), which counts feedback edges and watches
the reference. The top is `pirlane_logic` in `pirlane_logic.sv`.

| File | Module | Contents |
|---|---|---|
| pirlane_logic.sv | pirlane_logic | Top, reset synchronizers, mode pin, register block, watchdog override of park and lock |
| pirlane_sequencer.sv | pirlane_sequencer | Start-up sequencer, band search, window counter and lock detector |
| pirlane_fb_domain.sv | pirlane_fb_domain | Gray-coded feedback edge counter and reference watchdog |
| pirlane_sync.sv | pirlane_sync | Two-flop synchronizer |
| pirlane_reset_sync.sv | pirlane_reset_sync | Reset synchronizer, asynchronous assertion and synchronous release |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | Reference clock, the clk_ref port of pll (refbuf output, buffered) |
| clk_fb | in | 1 | Feedback clock, the clk_fb port of pll (div45 output, buffered) |
| late | in | 1 | From lockchk, high for a cycle when up or dn stays high alone |
| rst_n | in | 1 | Asynchronous reset, active low |
| mode | in | 1 | Mode pin, 1 for 1.25 GHz (divide by 10), 0 for 1.0 GHz (divide by 8) |
| reg_we | in | 1 | Register write enable, sampled on the rising edge of clk_ref |
| reg_addr | in | 4 | Register address |
| reg_wdata | in | 8 | Register write data |
| reg_rdata | out | 8 | Register read data, combinational from reg_addr |
| lock | out | 1 | Lock flag |
| band | out | 3 | Band code to the ring, higher codes are slower |
| park | out | 1 | Parks the pump and ties vctrl to vpark |
| fast | out | 1 | Bypasses the bias filters during the bias wait |
| div5 | out | 1 | Divide by 5 in div45 (mode 1) |

## Start-up

After reset the pump is parked, fast is raised, the band goes to 4 by way of 7 (see Band
changes) and div5 follows the mode. The sequencer waits 150 reference cycles (1.2 µs) for the
bias, drops fast and starts the band search with the pump still parked. When the search has
chosen a band, park is released and the lock detector runs.

| Step | Reference cycles | Time |
|---|---|---|
| Bias wait | 150 | 1.20 µs |
| Band search, three steps, from the fall of fast to the release | 212 to 215 | 1.70 to 1.72 µs |
| Band 0 counted once more, when every trial was rejected | 71 | 0.57 µs |
| Lock, first clean window after release | 64 to 128 | 0.51 to 1.02 µs |

## Band search

Each search step sets a band, lets the ring settle and counts feedback edges over a window of
64 reference cycles. In lock the count is exactly 64. The search is binary from the top bit: a
trial band is kept when it counts 64 or more, so after three steps the search holds the slowest
band that is still fast enough, and its slower neighbour has been counted too. Of these two
bands, the one whose count is nearer 64 is chosen (the faster one on a tie).

The settle is 4 cycles counted from the sample that opens the window. The count is sampled on a
falling edge and read 1.5 cycles later, so the window opens 6 cycles after the band's last
change. A step takes 70 cycles, and 71 when its band change clears a bit (below).

When every trial was rejected, band 0 has not been counted yet, so it is counted in a fourth
step. Band 0 is then chosen when it still counts under 64 (no bracket), or bracketed with band 1
otherwise. When every trial was kept, band 7 is chosen on its own trial's count, since it has no
slower neighbour and a second count could not change the choice. After the last trial the band
stays where it is until the choice, so the ring sees at most one band change between the last
window and the release. Every step's count is kept and can be read at addresses 8 to 15.

## Band changes

The band bits reach the ring's capacitor switches through level shifters, and the three bits
can switch up to 1.25 ns apart. A step that sets one bit and clears another (3 to 4, for
example) could pass through a faster band on the way, such as band 0, and give the lanes a runt
pulse. Every band change is therefore make-before-break. The logic first drives the OR of the
old and new codes for one reference cycle, which only adds capacitance, and then the new code,
which only removes it. A change that only sets bits or only clears them takes one step, since
the OR is then one of the two codes.

A reset follows the same rule. The asynchronous reset sets all three bits (band 7), which from
any band only adds capacitance, and the first reference edge after the reset release clears bits
1:0, so the bias wait runs on band 4, the search's first trial, and never in the fastest band.
The band reads 7 for as long as the reset is held and until the reference runs, since the clear
waits for a reference edge. A reset from band 3 in lock therefore gives 3, 7, 4. Band 4 cannot be
the reset value, because from bands 1 to 3 it sets bit 2 and clears bits 1:0 in the same
instant. Leaving bits 1:0 without a reset, to be cleared on a reference edge, would not work
either, because they would be unknown after power-up until the reference runs.

The feedback count is taken in the clk_fb domain by a free-running Gray counter. Two flops on the
falling edge of clk_ref sample it, so each window opens and closes on a falling edge, half a
reference period away from the feedback edges once the loop is in lock.

## Lock

Lock is asserted at the end of a window that counts exactly 64, provided late has stayed low for
the last 64 cycles (the whole window). Lock is lost when a window counts anything else or late is
high for 4 cycles in a row, which sets the lost-lock bit in STATUS. The sequencer then keeps
counting windows. Lock returns when a window meets the lock rule again. If it has not by the
eighth window end after the loss (7 to 8 windows, since the window running at the loss counts),
the pump is parked and the band search runs again.

If lock has not come within 8 windows of a release, the search runs once more. When the second
search also ends without lock, calibration failure is set, lock stays low and the pump stays
parked on the band that the second search chose. A relock request, a mode change or a reset
starts over from there.

Note that the late history covers the whole window, not the 32 cycles of the first plan. With
lockchk's 0.8 ns window, a loop 0.4% off frequency drifts only 1.0 ns in 32 cycles and could show
lock. Over 64 cycles it drifts 2.0 ns, more than the 1.6 ns that late lets through.

## Mode change

A change of the mode pin or of CTRL.mode parks the pump at once and switches div5 on the next
reference cycle, while the pump is parked. The band search then runs again, the pump is released
and the loop relocks. The ring is never stopped. A mode change during a search restarts the
search. The mode bit follows the pin on each pin edge and the register on each write, so the last
change wins. It starts at 1 after reset, and the pin's synchronizer and its last value also
reset to 1. A pin held high therefore reads as no change, and a pin held low changes the mode
once, so div5 falls six reference cycles after the reset release and never toggles.

## Reference loss

A watchdog in the clk_fb domain counts feedback cycles since the last reference edge, which it
sees as a change of a 3-bit Gray count of reference edges. Park is raised 15 to 17 feedback
cycles after the last reference edge, and lock is cleared, directly at the outputs, because the
reference domain is frozen while clk_ref is stopped. The Gray count keeps the watchdog quiet for
any feedback clock above an eighth of the reference. It holds these until the reference domain
has seen the loss, which sets the reference-lost bit in STATUS. When the reference returns, the
band search runs again without a new bias wait.

## Registers

| Address | Name | Bits | Access | Contents |
|---|---|---|---|---|
| 0 | CTRL | 0 | RW | mode (1 for 1.25 GHz) |
| | | 1 | W | relock request, reads 0 |
| | | 2 | RW | manual band enable |
| | | 5:3 | RW | manual band |
| 1 | STATUS | 0 | R | lock |
| | | 1 | R, W1C | lost lock since last cleared |
| | | 2 | R | calibration failure |
| | | 3 | R, W1C | reference lost since last cleared |
| | | 6:4 | R | band |
| 2 | COUNT | 7:0 | R | last window count, 255 at most |
| 3 | STATE | 2:0 | R | sequencer state (below) |
| | | 3 | R | second search running |
| | | 4 | R | div5 |
| | | 5 | R | fast |
| | | 6 | R | park |
| | | 7 | R | reference lost now |
| 8 to 15 | BAND0 to BAND7 | 7:0 | R | count of each band at its last search step |

| State | Code | Meaning |
|---|---|---|
| BIAS | 0 | Bias wait with fast high |
| SEARCH | 1 | Band search, pump parked |
| ACQUIRE | 2 | Pump released, waiting for lock |
| LOCKED | 3 | In lock |
| LOST | 4 | Lock lost, counting windows |
| FAIL | 5 | Calibration failure, pump parked |
| REFLOST | 6 | Reference lost, pump parked |
| PARKED | 7 | Pump parked before a new search (mode change, relock request) |

A write to CTRL that changes the manual band fields also relocks. With the manual band enabled,
the search is skipped and the pump is released on the manual band.

## Checks

You run the checks from the repository root.

| Command | Check |
|---|---|
| `sh tests/logic/lint.sh` | Verilator `-Wall` lint of rtl/ and an Icarus compile with the co-simulation wrapper, failing on any warning |
| `sh tests/logic/reset.sh` | Icarus reset test, every output checked for unknown or floating values on every clock edge, with clk_fb running and stopped and the mode pin held high and low; div5 must take the pin's value in one move at most after each reset, the band must read 7 in reset (also with the reference stopped) and 4 eight cycles after the release |
| `sh tests/logic/watchdog.sh` | Icarus watchdog test at six ratios of reference to feedback clock, no false loss and park within 15 to 18 feedback cycles of a stop |
| `build/venv/bin/python bench/logic.py --params FILE` | Logic bench around the fitted loop model, which prints one line per case and `failures = N`. Cases that end at the release of the pump, or never lock, run on an open-loop stand-in that holds each band at its parked frequency from the fitted table. Without `--params` it takes the single `model/*tt*.json`. `tests/logic/dev_params.json` holds hand-made parameters from the band plan, not a fit |

## Co-simulation

The loop model runs the logic in ngspice through d_cosim and Icarus, with the wrapper
`pirlane_logic_cosim` in model/logic_cosim.sv (one 18-bit input vector and one 15-bit output
vector). The nodes of a vector are listed from its top bit down, and ngspice lowercases the
model line, so the compiled file is named by a lowercase path.

```
iverilog -g2012 -s pirlane_logic_cosim -o logic.vvp rtl/*.sv model/logic_cosim.sv

Alogic [wdata7 ... wdata0 addr3 ... addr0 reg_we mode rst_n late fb ref]
+ [rdata7 ... rdata0 div5 fast park band2 band1 band0 lock] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]
```
