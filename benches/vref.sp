vref bench: rom_vref trim steps, wake-up and kickback
* =============================================================================
* vref.sp  rom_vref trim steps, wake-up and kickback
* =============================================================================

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply and TRIM pins
* -----------------------------------------------------------------------------
* The operating points use the dc values. The transient ramps VDD in 10 ns at
* code 0, steps to code 7 at 300 ns, kicks VREF at 500 ns and returns to
* code 0 at 700 ns. Seven to zero is the slowest code change, because code 0
* has the highest tap resistance.

VSUP   VDD    0      dc {vdd} pwl(0 0 10n {vdd})
VTRIM2 TRIM2S 0      dc 0 pwl(0 0 300n 0 300.05n {vdd} 700n {vdd} 700.05n 0)
VTRIM1 TRIM1S 0      dc 0 pwl(0 0 300n 0 300.05n {vdd} 700n {vdd} 700.05n 0)
VTRIM0 TRIM0S 0      dc 0 pwl(0 0 300n 0 300.05n {vdd} 700n {vdd} 700.05n 0)
RTRIM2 TRIM2S TRIM2  50
RTRIM1 TRIM1S TRIM1  50
RTRIM0 TRIM0S TRIM0  50

XDUT TRIM2 TRIM1 TRIM0 VREF VDD 0 rom_vref

* -----------------------------------------------------------------------------
* Load: 16 SA input gates and route
* -----------------------------------------------------------------------------

XCGATE  VREF 0 cparasitic c=32f
XCROUTE VREF 0 cparasitic c=50f

* Kickback of 16 SAs in one decision, 24 fC drawn from VREF
IKICK VREF 0 dc 0 pulse(0 240u 500n 20p 20p 80p 1)

.control
set num_threads=1
save v(VREF) v(VDD) vsup#branch

* -----------------------------------------------------------------------------
* Code sweep by operating point
* -----------------------------------------------------------------------------
* Each op makes a new plot, so results are carried in shell variables.

op
let current_ua = -1e6 * i(vsup)
let supply = v(VDD)
set string_ua = "$&current_ua"
set supply = "$&supply"
set taps = ( )
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let trim2 = $supply * bit2
  let trim1 = $supply * bit1
  let trim0 = $supply * bit0
  alter vtrim2 dc = $&trim2
  alter vtrim1 dc = $&trim1
  alter vtrim0 dc = $&trim0
  op
  let vtap = v(VREF)
  echo "vref_code$code = $&vtap"
  set taps = ( $taps "$&vtap" )
end
compose vtap values $taps
let step = 1000 * (vtap[1,7] - vtap[0,6])
let step_min = vecmin(step)
let step_max = vecmax(step)
let vcode0 = vtap[0]
set vcode0 = "$&vcode0"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "string_ua = $string_ua"

* -----------------------------------------------------------------------------
* Power-up, kick and code change
* -----------------------------------------------------------------------------
* Settling is the last sample more than 1 mV from the code 0 operating point,
* so the 1 ns step limit is also the resolution. A VREF that never settles
* reads as its whole window (290 ns and 400 ns).

tran 0.1n 1100n 0 1n
let error = abs(v(VREF) - $vcode0)
let late_power = (error gt 1m) * (time gt 10n) * (time lt 300n)
let late_change = (error gt 1m) * (time gt 700n)
let settle_power = vecmax(late_power * (time - 10n))
let settle_change = vecmax(late_change * (time - 700n))
let wakeup_ns = 1e9 * (settle_power + settle_change + abs(settle_power - settle_change)) / 2

let before = (time gt 490n) * (time lt 500n)
let vbefore = mean(v(VREF) * before) / mean(before)
let outside = (time lt 500n) + (time gt 550n)
let vlow = vecmin(v(VREF) + 10 * outside)
let kick_mv = 1000 * (vbefore - vlow)

let power_ns = 1e9 * settle_power
let change_ns = 1e9 * settle_change
echo "settling after power-up $&power_ns ns, after code 7 to 0 $&change_ns ns"
echo "kick_mv = $&kick_mv"
echo "wakeup_ns = $&wakeup_ns"
.endc

.end
