# Layout of the vco

## 1. Design

The regulator, its replica, the decoupling MOS, the ring and the band bank
are drawn as one cell, `vco`, by one Tcl script for Magic
(`layout/vco.tcl`, `make layout`). The script places the kit's devices with
the kit's own generators (`magic::gencell sky130::...`) and kit standard
cells, and wires them with rectangles that it names one by one. The GDS is
built and never committed. Every MOS is drawn with its own guard ring as its
body tie; its gate, source and drain leave on bars that the `mos` procedure
draws beside the generated device.

The cell is in two parts side by side, bottoms aligned. Its floorplan is
shown below (`make layout-plot`, from the GDS of the layout script).

![vco layout](plots/vco_layout.png)

The regulator part (232.2 by 85.0 um) has the decoupling MOS M10 along its
bottom and one row of devices above it: the enable corner, the bias mirror
(M11 to M13), the two input pairs nested about one axis for matching (M3,
M1, M2, M4), the replica load M9, the mirror M5 and M6, then the replica M8
and the pass device M7 side by side in a common orientation at the right
edge. Eight metal3 tracks above the row carry vreg, gate, mirror, replica,
vctrl, bias, enable and enable_b. M10 is ten units of five fingers of
54/4 um, fifty fingers in all, each unit in its own guard ring so that every
finger lies within the tap distance (design failure note on the decap's tap
distance). VREG leaves M7's drain by sixteen via2 onto a metal3 strap at the
right edge, which also takes the fifty gate straps of M10.

The ring part (59.7 by 91.9 um) has the three stages in a row at its top,
each NMOS below its PMOS. The ring nodes run on three metal3 tracks of equal
length, 25 um long and 1.8 um apart, so that the feedback from ring_c to
ring_a is no longer than the other two links. Each stage has its own column
of seven band units directly below it: the MIM capacitor with its top plate
on the node's metal4 strap and its bottom plate to the switch beside it. The
decoder's gate lines run in metal2 across the three columns. All ring PMOS
share one n-well on VREG. The kit cells stand in one row with a tap cell on
VDD, and the buffer of the quiet enable in its own n-well on vdd_quiet with
its own tap. The 100 um xhigh_po resistor is drawn by the kit's generator in
two segments of 50 um.

The top cell joins the parts. VREG crosses the 7.8 um gap as a metal3 strap
16 um wide, rises 3 um wide to the ring's VREG bus and lands on it by three
via2. VDD and VSS run in metal2 down the gap, from the regulator's metal1
rails to the ring's buses. Enable runs in metal3 over both parts from the
ring's top edge to the regulator's left edge. Every port is labelled on
metal in the top cell.

## 2. Checks

`signoff run signoff/vco.toml` judges the layout: zero errors in the kit's
KLayout deck and in Magic's full rules (drc), netgen's match of Magic's
flattened extraction to the schematic with sizes within 1% (lvs), and Magic's
capacitance extraction (pex). The row on the vco alone is the regulator's
supply rejection on the extracted vco (bench `benches/vco_supply.sp`: bias
current from the bench, VCTRL held through the loop filter's passive
equivalent, the ring running, at both window taps). The planted layout fault
`vco_vreg_via_missing` leaves out the three via2 between the VREG strap and
the ring's bus, which lvs must catch.

In CI's run of commit 209d593 drc, lvs and pex passed (the layout
is the same at every corner), and the planted layout fault failed lvs. The
supply rejection of the vco alone and its ring in band 5 are given below
(extracted, bench `regulator` of `signoff/vco.toml`, same run).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Supply rejection, vco alone (dB, limit -25) | −34.51 | −34.89 | −31.70 |
| Ring in band 5 at the low and high tap (MHz) | 751.5, 1292.7 | 486.1, 798.1 | 718.5, 850.3 |

At ff_cold the ring in band 5 at the high tap ran slower than at tt in this
bench; the cause was not looked into.

The area is 29,133 um^2 and Magic extracts 1,426 fF of wiring
capacitance in all.

## 3. Wiring against the schematic's estimates

The schematic carried estimated wire loads until the vco was drawn; they are
gone from it now, and every bench of `signoff/didfabricpll.toml` simulates
the extraction. The extracted wiring on the main nodes is given below
(Magic, capacitance only, `signoff run` of drc, lvs and pex on each part
drawn alone: the ring part at commit 11bb44d, before the re-centre of
Section 4, and the regulator part at commit 6fb6f06). The re-centred ring of
commit 90d771f keeps its ring nodes within about 1.5 fF of these.

| Node | Schematic estimate (fF) | Extracted (fF) |
|---|---|---|
| ring_a | 10 | 28.1 |
| ring_b | 10 | 20.2 |
| ring_c | 10 | 20.0 |
| each band unit's switch node | 1 | 3.2 to 5.7 |
| osc, osc_b | 3 | 3.2, 3.3 |
| enable_quiet | 5 | 13.9 |
| vdd_quiet | 10 | 18.0 |
| regulator gate node | 10 | 82.6 |
| replica | 5 | 22.7 |

Magic also reports 24.4 to 24.7 fF a ring node of metal4-over-metal3
coupling across the node's own seven MIM capacitors, where the capacitor's
top plate lies between the two metals; it is in the extraction that the
benches simulate.

## 4. Bands after extraction

The drawn ring ran at about 0.85 of its schematic with the estimated wire
loads in the fastest band, where
a node holds mostly the stages' own gates and drains and the wiring adds
about 15%, and pll_control, which accepts a band only with VCTRL at or below
tap 9, could not then capture 900 MHz at ss_hot (795.7 MHz there). The
ring's NMOS went to the minimum length and the bank was re-centred
(`doc/ring.md`, section 1, and the design failure note on the extracted top
band). The ratio of extracted to schematic frequency of every band at both
window taps and each corner is in `doc/band_ratio.md`, written by
`make band-ratio` (the oscillator bench with and without `--schematic`). The
schematic there has no wire loads, so the ratio is lowest, 0.71 at tt, in
the fastest band, where wiring is the largest share of a node.

## 5. What is not done

The layout has no antenna check and no density fill; signoff runs neither
on an analog cell. Wire resistance is not extracted (capacitance only).
