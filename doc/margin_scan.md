# Margin scan

The margin scan in rx_logic steps the offset DAC over a range of codes while the slice stays in LOCKED, counts PRBS errors at each code and reports where errors start on each side of the lock point. Each code moves the loop's lock point, so the count against code is a horizontal bathtub in DAC codes. A scan is started from CTRL and runs on the reference clock (`margin_scan.sv`), with each count taken on the word clock (`scan_dwell.sv`).

## Operation

At each code the scan drives the DAC, waits 256 reference cycles for the loop to settle, and then counts the checker's errors over the dwell. Codes run from the first code upwards by the step until the next code would pass the last code, or until 32 codes have been counted. A loss of lock ends the scan at once, sets the abort flag and leaves the DAC register at zero.

When the counts are in, the edge search starts from the centre code, the scanned code nearest zero (of two equally near, the negative one). It walks down towards the first code and up towards the last code, and on each side it stops at the first code with a nonzero count. That code is reported with its reached bit set. A side that walks to its end with no count reports the end code with its ran-out bit set instead, which says that the eye is wider than the DAC moves the lock point on that side. On the upper side the ran-out bit needs the last code to have been scanned, so a range cut short at 32 codes reports neither bit there. Both bits are cleared when a scan starts and stay clear after an abort.

## Registers

| address | register | bits | field |
|---|---|---|---|
| 0x00 | CTRL | 2 | scan start, one cycle, taken only in LOCKED |
| 0x04 | STATUS | 8 | scan busy |
| | | 9 | scan done |
| | | 10 | scan aborted by a loss of lock |
| 0x1C | SCAN_CFG | 5:0 | first code, two's complement |
| | | 13:8 | last code, two's complement |
| | | 19:16 | step in codes, 0 read as 1 |
| | | 31:20 | dwell in 16-bit words, 0 read as 1 |
| 0x20 | SCAN_EDGES | 5:0 | lower edge code, two's complement |
| | | 6 | lower edge reached |
| | | 7 | lower side ran out, no errors down to the first code |
| | | 13:8 | upper edge code, two's complement |
| | | 14 | upper edge reached |
| | | 15 | upper side ran out, no errors up to the last code |
| 0x40 to 0xBC | SCAN_COUNT | 15:0 | error count of the n-th scanned code at 0x40 + 4n, saturating |

The DAC takes a sign and a 5-bit magnitude, so code -32 is driven as -31.

## Edge search test

`tb/scan_test.sv` runs margin_scan alone against set error counts, with a stand-in for the dwell counter, and the unit tests run it. It covers a clean range (both sides run out), edges on both sides, errors at the centre code only, errors at the last code only, a range of 63 codes cut at 32 (the upper side reports neither bit) and a short range at a step of four.

## Logic bench cases

The logic bench closes rx_logic around the slice model on the typical parameter set, and three cases run the scan from -31 to +31 in steps of two with a dwell of 64 words (1024 bits a code).

| case | eye | judged by |
|---|---|---|
| scan_edges | closed by sinusoidal jitter and a sampler skew that alternates between two values | errors at both end codes, counts that rise towards the ends, both edges reached |
| scan_open | the model's own, no skew and no added jitter | the model's samplers and the model's eye, below |
| scan_open_wide_dac | the same, with the model's DAC LSB scaled up after lock | the same |

In the open-eye cases the bench takes the model's own bit errors and sampling instants over each dwell of the logic. On each side the first code out from the centre code at which the model's samplers erred is the expected edge, and the registers must report an edge within 2 codes of it (one scanned code). Where the model's samplers stay clean out to the end code, the registers must report that side as run out at the end code. A first error within 2 codes of the end code allows either report. The bench script also gives the edges of the model's eye from its pulse-response bathtub at one expected error a dwell (`logic.scan_eye`), and the sampling instants are checked against them with a tolerance of 0.05 UI: at a reported edge code they must reach an eye edge, and at an end code reported as run out they must not lie beyond one. The bathtub puts the model's random jitter on the data, which the model's samplers do not see, so its edges lie about 0.03 UI inside theirs.

The wide-DAC case is a bench stimulus and changes nothing in the product or in the parameter set. It scales the model's DAC LSB so that code 31 asks for 0.95 of the most current that the loop can balance, the weaker of the summer's currents at the PD's two extreme outputs, and it leaves the LSB alone when the DAC already reaches that far.

## Results

On the typical parameter set the bathtub puts the eye edges at -0.434 and +0.433 UI at one error in 1024 bits. Both open-eye cases report the range run out on both sides, in agreement with the model's samplers, which made no error at any code.

| case | DAC code 31 | sampling instant at code -31 / +31 from the centre code (UI) |
|---|---|---|
| scan_open | 5.75 uA | +0.012 / -0.014 |
| scan_open_wide_dac | 17.7 uA (LSB scaled by 3.07) | +0.065 / -0.071 |

No scale of the DAC's LSB alone reaches the open eye's edges on this model. The summer saturates within about 6 to 11 ps of the PD's zero, so the lock point moves little until the DAC's current comes close to the summer's saturated current (18.6 uA), and with code 31 at 18.56 uA the loop lost lock at code -31 and the scan was aborted. The PD's fitted curve also ends 0.31 to 0.33 UI from its zero, inside the eye edges, so even a summer that followed the PD to its peak would report the range run out on this eye. These figures come from the logic bench (`python3 scripts/logic.py`) on commit 0b5f40b with the typical case committed in tests/cases, and the 18.56 uA run from a build of scan_open_wide_dac before that commit with the LSB's scale set by hand.
