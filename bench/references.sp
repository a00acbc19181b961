*----------------------------------------------------------------
* references.sp   reference current, trim and self-trim pins of the testbenches
*----------------------------------------------------------------
* A deck sets code (0 to 31) before including this file.

* Reference
* 20 uA at 27 C pushed into the pin, 16 uA of it proportional to absolute
* temperature and 4 uA constant. A wholly PTAT reference overcorrects the
* fall of gm with temperature, and the gain at a held code then rises by
* over a dB from -40 to 85 C. The current follows the supply up, so a
* ramped supply ramps it too.
biref  vdd     iref  i = {20u}*(1 + 0.8*(temper - 27)/300.15)*min(1, max(0, v(vdd)/{vdd}))

* Trim pins, static CMOS levels through 1 kohm
vtrim4 trim4s  0  {vdd*floor(code/16)}
vtrim3 trim3s  0  {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2s  0  {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1s  0  {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0s  0  {vdd*(code-2*floor(code/2))}
rtrim4 trim4s  trim4  1k
rtrim3 trim3s  trim3  1k
rtrim2 trim2s  trim2  1k
rtrim1 trim1s  trim1  1k
rtrim0 trim0s  trim0  1k

* Self-trim controls, held low through 1 kohm, so the detector and
* comparator are off and q is left on its own node. detector_en = 1 turns
* the detector and comparator on for an AC run of the calibration state.
.param detector_en = 0
ven    ens    0  {vdd*detector_en}
vctl   ctls   0  0
ren    ens    en     1k
raz    ctls   az     1k
rswap  ctls   swap   1k
rlatch ctls   latch  1k
