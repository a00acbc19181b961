* orcette decision: one chopped decision of the detector pair and comparator
* The deck carries no .lib. A header with the corner, the mismatch draw,
* .temp, vdd and both cells is placed in front of it.
*----------------------------------------------------------------
* Tone at the six taps
*----------------------------------------------------------------
.param dc_inp   = 0.45
.param amp_inp  = 1.05m
.param ph_inp   = 0
.param dc_inn   = 0.45
.param amp_inn  = 1.05m
.param ph_inn   = 180
.param dc_srcp  = 0.006
.param amp_srcp = 0.70m
.param ph_srcp  = -2
.param dc_srcn  = 0.006
.param amp_srcn = 0.70m
.param ph_srcn  = 178
.param dc_outp  = 1.5
.param amp_outp = 8.442m
.param ph_outp  = 72
.param dc_outn  = 1.5
.param amp_outn = 8.442m
.param ph_outn  = 252

*----------------------------------------------------------------
* Sequence
*----------------------------------------------------------------
* Phase A runs 20 cycles instead of the logic's 32 to keep the run short.
* The detectors start from their operating point, and the part of their
* step that the chop does not remove is not wholly settled by then. At
* ss, -40 C the latch input moved by up to 4.3 mV from 20 to 48 cycles
* (Orcette design notes, note 62).
.param fin           = 2.44g
.param tclk          = 20n
.param settle_cycles = 20
.param chop_cycles   = 8
.param edge          = 100p
* off = 1 holds every control line low for the standby operating point
.param off           = 0
.param t_hold        = {settle_cycles*tclk}
.param t_swap        = {t_hold + tclk}
.param t_latch       = {t_swap + chop_cycles*tclk}
.param t_valid       = {t_latch + 5n}
.param level         = {vdd*(1 - off)}

*----------------------------------------------------------------
* Supply and control lines
*----------------------------------------------------------------
vcells  vdd    0  {vdd}
ven     en     0  {level}
vaz     az     0  pwl(0 {level}  {t_hold} {level}  {t_hold + edge} 0)
vswap   swap   0  pwl(0 0  {t_swap} 0  {t_swap + edge} {level})
vlatch  latch  0  pwl(0 0  {t_latch} 0  {t_latch + edge} {level})

* Times for the control block, which cannot read parameters
vt_hold   time_hold   0  {t_hold}
vt_latch  time_latch  0  {t_latch}
vt_valid  time_valid  0  {t_valid}

*----------------------------------------------------------------
* Taps
*----------------------------------------------------------------
vinp    inp    0  dc {dc_inp}   sin({dc_inp}  {amp_inp}  {fin} 0 0 {ph_inp})
vinn    inn    0  dc {dc_inn}   sin({dc_inn}  {amp_inn}  {fin} 0 0 {ph_inn})
vsrcp   srcp   0  dc {dc_srcp}  sin({dc_srcp} {amp_srcp} {fin} 0 0 {ph_srcp})
vsrcn   srcn   0  dc {dc_srcn}  sin({dc_srcn} {amp_srcn} {fin} 0 0 {ph_srcn})
voutp   outp   0  dc {dc_outp}  sin({dc_outp} {amp_outp} {fin} 0 0 {ph_outp})
voutn   outn   0  dc {dc_outn}  sin({dc_outn} {amp_outn} {fin} 0 0 {ph_outn})

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdet  inp inn srcp srcn outp outn en swap det_a det_b vdd 0  orcette_detector
xcmp  det_a det_b en az latch q vdd 0             orcette_comparator

*----------------------------------------------------------------
* Analysis
*----------------------------------------------------------------
* The detected difference is tens of microvolts on a 1 V node, so vntol
* is set far below its 1 uV default. With the default the two phases
* differ by a numerical error as large as the signal.
.options vntol=1e-9

.control
set num_threads=1
save v(time_hold) v(time_latch) v(time_valid) v(vdd) v(q) v(det_a) v(det_b) v(xcmp.latch_inp) v(xcmp.latch_inn) i(vcells)
op
let t_stop  = v(time_valid) + 1n
let t_quiet = v(time_hold) - 50n
set t_quiet = $&t_quiet
set t_hold  = $&v(time_hold)
set t_latch = $&v(time_latch)
set t_valid = $&v(time_valid)
set t_stop  = $&t_stop
* A 40 ps step, ten points a tone period, halves the run against 20 ps.
* It moved the comparator's input at the latch edge by up to 0.46 mV at
* ss, -40 C and by 4 % on inputs of 100 mV and more. 50 ps moved it by
* 0.74 mV, too near the smallest inputs, so the step stays at 40 ps.
tran 40p $t_stop 0 40p

* Supply current at the end of phase A
* Taken from the transient, because the hold pair may rest metastable in
* the operating point while en is high.
let on_current = 1
meas tran on_current avg i(vcells) from=$t_quiet to=$t_hold
if on_current gt 0
  echo "supply current measure failed"
  quit 1
end
let on_current_ua = -on_current*1e6
set on_current_ua = $&on_current_ua

* Decision
* ngspice reads > and < in a control line as redirection, hence gt and lt.
let q_level   = -1
let vdd_level = -1
let margin    = -1e9
let latch_in  = v(xcmp.latch_inp) - v(xcmp.latch_inn)
meas tran q_level   find v(q)     at=$t_valid
meas tran vdd_level find v(vdd)   at=$t_valid
meas tran margin    find latch_in at=$t_latch
if q_level lt -0.5
  echo "decision measure failed"
  quit 1
end
if vdd_level lt -0.5
  echo "supply measure failed"
  quit 1
end
if margin lt -1e8
  echo "margin measure failed"
  quit 1
end
let decision  = q_level gt vdd_level/2
let margin_mv = margin*1e3
set decision  = $&decision
set margin_mv = $&margin_mv

* Standby
alterparam off = 1
reset
op
let off_current_ua = -i(vcells)*1e6

echo "decision = $decision"
echo "margin_mv = $margin_mv"
echo "on_current_ua = $on_current_ua"
echo "off_current_ua = $&off_current_ua"
.endc
