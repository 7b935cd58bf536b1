* model bench, impulse sensitivity of the ring from small charge kicks
*------------------------------------------------------------------------------
* isf.sp  charge kicks into one ring node over a period
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* Kicks of kick_charge, a 21 ps trapezoid each, every 4 periods plus a
* thirtieth, so that 30 kicks walk once round the cycle. The first comes
* after 20 ns, once the regulator has settled.
.param kicks        = 30
.param kick_charge  = 2f
.param kick_start   = 20n
.param kick_spacing = {4 * ring_period + ring_period / kicks}
.param kick_peak    = {kick_charge / 11p}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f
* filter C2 of setting 3
cfilter vctrl 0 1.52p

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* pump, comparator and ladder bias inputs, diode voltage at 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k

* the kicks, into ring node b; ngspice reads a zero pulse width as the
* whole run, so the top is 1 ps wide
ikick 0 xvco.xring.ring_b pulse(0 {kick_peak} {kick_start} 10p 10p 1p {kick_spacing} {kicks})

.ic v(xvco.xring.ring_a)=0

* Tight tolerances and KLU, as netlist options, so that they outlast the
* reset; KLU as in the tuning deck (doc/ci_time.md, 3.6)
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8 klu

* kick parameters for the control block
vperiod_reader   period_reader   0 dc {ring_period}
vstart_reader    start_reader    0 dc {kick_start}
vspacing_reader  spacing_reader  0 dc {kick_spacing}
vcharge_reader   charge_reader   0 dc {kick_charge}
vcount_reader    count_reader    0 dc {kicks}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked  enable_source locked 1k
vband0   band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {vdd * floor(band / 4)}
rband2   band2_source band2 1k
vcontrol control_source 0 dc {vcontrol}
rcontrol control_source vctrl 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 100 steps a period and a tight tolerance, since a kick moves the edges by
* a picosecond or two. The run ends 6 periods after the last kick.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a probe of the running ring sets the kick spacing from its own period
let period    = @vperiod_reader[dc]
let step      = period / 100
let threshold = @vcontrol[dc] / 2
tran $&step 18n 0 $&step
meas tran probe_start when v(xvco.xring.ring_b)=$&threshold rise=1 td=10n
meas tran probe_stop  when v(xvco.xring.ring_b)=$&threshold rise=5 td=10n
let period = (probe_stop - probe_start) / 4
alterparam ring_period = $&period
reset

let period  = @vperiod_reader[dc]
let start   = @vstart_reader[dc]
let spacing = @vspacing_reader[dc]
let charge  = @vcharge_reader[dc]
let count   = @vcount_reader[dc]
let step    = period / 100
let stop    = start + (count - 1) * spacing + 6 * period
echo "isf_probe_period = $&period"
echo "isf_kick_start = $&start"
echo "isf_kick_spacing = $&spacing"
echo "isf_kick_charge = $&charge"
echo "isf_kicks = $&count"
tran $&step $&stop 0 $&step
wrdata isf.dat v(xvco.xring.ring_a) v(xvco.xring.ring_b) v(xvco.xring.ring_c) v(vreg) v(osc) v(osc_b)
.endc
.end
