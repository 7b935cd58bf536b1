# didfabricpll

didfabricpll is an integer-N, supply-regulated ring PLL on SKY130 that clocks
the on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It runs from a 1.8 V ±5% rail shared with switching
logic, from −40 to 125 °C. The ring oscillator runs from a regulated node
VREG, and a replica-compensated linear regulator keeps the supply ripple out of
it: a 1/M replica load with a small capacitance closes a fast loop that cancels
the ripple the main regulator loop misses.

## 1. Block diagram

```
 ref ─► pfd ─up/down─► charge_pump ──► loop_filter ──VCTRL──► vco ──osc──► output_buffer ─► clk_out
         ▲             I = N·Iu          R(N), C1, C2           │  regulator + replica          │
         └──────────── feedback ◄── divider (÷N, TSPC) ◄────────┼──────────── clk_div ◄─────────┘
 bias ─► unit currents to pump, regulator, comparators, buffer  └─ vreg
 ladder_dac ─► v_dac, v_high, precharge of VCTRL
 window_comparator: VCTRL > v_high, VCTRL > v_dac
```

## 2. Status

Release 0.1 is under way. Nothing is signed off yet, and the open items are
listed in `signoff/pending`.

## 3. Set-up and use

The project needs ngspice, xschem, Tcl, Python 3 with NumPy and SciPy, the
sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run
whose last line is SIGNOFF PASS is signed off.

The tests are run by

    make test

and the sign-off, which CI runs on every configuration in `signoff/`, by

    make signoff
