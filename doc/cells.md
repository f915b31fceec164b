# ke12 cells

Every ke12 cell is one row of 4.08 um (12 met1 tracks of 0.34 um) on a 0.46 um site, so it is 1.5 times as tall as a sky130_fd_sc_hd cell of the same width. The extra height goes into wider pfets and a mid region between the nfet and pfet strips where poly contacts and li1 crossings sit without met1. Poly gates stand on site centres at a pitch of one site, and the diffusion contacts stand on site edges.

Sizes below are drawn widths with L = 0.15 um. Areas are the drawn outline, as `signoff run signoff/ke12.toml` reports them (figure CELL.area_um2), and the kit's are its LEF sizes.

## Sizes and area

| cell | transistors (W in um) | sites | area (um2) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| ke12_inv_1 | nfet 0.65, pfet 1.68 | 3 | 5.630 | sky130_fd_sc_hd__inv_1 | 3.754 | 1.50 |
| ke12_nor2b_1 | B_N inverter: nfet 0.65, pfet 1.26; NOR: nfets 0.65 (A, BI), series pfets 1.26 | 5 | 9.384 | sky130_fd_sc_hd__nor2b_1 | 6.256 | 1.50 |
| ke12_pnor8en_1 | pull-downs A0 to A7 and clamp: nfets 0.99; load pfet 0.42; EN inverter: nfet 0.99, pfet 0.42 | 12 | 22.522 | sky130_fd_sc_hd__nor4b_1 (no kit cell has eight inputs) | 8.758 | 2.57 |
| ke12_tap_1 | none; one substrate tap and one nwell tap, two licons each | 1 | 1.877 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.50 |

The pfet of ke12_inv_1 is 2.58 times its nfet, the ratio of the on-currents of 1 um devices given in "NAND, NOR and Why NAND Wins", section "Why the NOR Is Slower to Rise" (475.6 and 183.3 uA). The project's own on-current bench, which is to set this ratio, is not built yet (`plan:study:on_current`).

ke12_nor2b_1 is Y = !A & B_N, drawn as an inverter on B_N (net BI) and a NOR of A and BI. Its gates run A, BI, B_N from left to right, so the pfet chain VPWR, BI, A, Y needs no contact on its middle node and BI rises on the right edge of the cell.

## Tap pitch

`keslice pitch` derives the tap pitch from the template's latch-up distance of 15 um (LU.2 and LU.3). Half the pitch may not exceed that distance less half the tap cell's width (0.23 um) and the largest distance from a logic cell's side to its diffusion (0.315 um), so the pitch is 28.52 um (62 sites).

## ke12_pnor8en_1

ke12_pnor8en_1 is a pseudo-NMOS ROM column, Y = EN & !(A0 | ... | A7). Its load is a pfet_01v8 whose gate is ENB, the inverse of EN made inside the cell, and an nfet clamp on ENB holds Y low while EN is low. The low level with EN and one input high is set by the ratio of the load to one pull-down, so the load is drawn at 0.42 um against 0.99 um pull-downs, about six times weaker in on-current (6.2 at tt, 5.8 at ss).

The figures below come from the schematic sizing run in ngspice before layout, one copy of the cell per input held high, at the two locked corners. Its decks were working files and are not kept. The bench that sign-off will hold to the margin row is `pnor8en_levels`, which is not built yet.

| figure | tt, 1.8 V, 25 C | ss, 1.6 V, 100 C |
|---|---|---|
| highest low level over A0 to A7 | 64.6 mV | 66.7 mV |
| 10% of VDD | 180 mV | 160 mV |
| ke12_inv_1 switching threshold | 0.889 V | 0.834 V |
| margin (a quarter of the threshold less the low level) | 0.158 V | 0.142 V |
| supply current and power, EN and one input high | 75.1 uA, 135 uW | 47.3 uA, 75.7 uW |
| supply current, EN high and every input low | 33 pA | 157 pA |
| Y rise, 20% to 80%, into 10 fF after the last high input falls | 263 ps | 367 ps |

The slow rise is the price of the weak load, and the ROM read time of the datapath has not been measured yet. The EN and A0 exchange in the generator is planted as a fault (`tests/faults/pnor8en_en_swapped_a0.patch`), and `signoff run signoff/ke12.toml` catches it in lvs.
