test logic co-simulation with ideal sources
* ==============================================================================
* test_logic_cosim.sp   one 256-period window through d_cosim
* ==============================================================================

.param vdd    = 1.8
.param tring  = 1.666n
.param tedge  = 50p
.param tarm   = 60.8n
.param tclose = {tarm + 256*tring}
.param thalf  = 20n
.csparam vdd  = {vdd}

.include ../../benches/test_logic_cosim.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vring ring_tap 0 pulse(0 {vdd} 0 {tedge} {tedge} {tring/2 - tedge} {tring})
vrstn rstn_in 0 pwl(0 0 10n 0 {10n + tedge} {vdd})
vtest test_en_in 0 pwl(0 0 12n 0 {12n + tedge} {vdd})

* The sequencer sees test_en at the falling clk edges of 15 and 25 ns, raises
* hold at 35 ns and sel, which enables the counter, at 45 ns.
vclk  clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {5n - tedge} 10n)

* Arm and close edges sit 0.8 ns after a ring crossing, then four 40 ns
* periods clock valid out.
vtck tck_in 0 pwl(
+ 0                           0
+ {tarm - tedge/2}            0
+ {tarm + tedge/2}            {vdd}
+ {tarm + 100n}               {vdd}
+ {tarm + 100n + tedge}       0
+ {tclose - tedge/2}          0
+ {tclose + tedge/2}          {vdd}
+ {tclose + 1*thalf}          {vdd}
+ {tclose + 1*thalf + tedge}  0
+ {tclose + 2*thalf}          0
+ {tclose + 2*thalf + tedge}  {vdd}
+ {tclose + 3*thalf}          {vdd}
+ {tclose + 3*thalf + tedge}  0
+ {tclose + 4*thalf}          0
+ {tclose + 4*thalf + tedge}  {vdd}
+ {tclose + 5*thalf}          {vdd}
+ {tclose + 5*thalf + tedge}  0
+ {tclose + 6*thalf}          0
+ {tclose + 6*thalf + tedge}  {vdd}
+ {tclose + 7*thalf}          {vdd}
+ {tclose + 7*thalf + tedge}  0
+ {tclose + 8*thalf}          0
+ {tclose + 8*thalf + tedge}  {vdd})

* ------------------------------------------------------------------------------
* Run and report
* ------------------------------------------------------------------------------

.control
set num_threads=1
set rndseed=1
let threshold = vdd / 2
let settled = 0.9 * vdd
save valid_out saturated_out count_0 count_1 count_2 count_3 count_4 count_5
+ count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14
+ count_15
* Stop once valid is nearly at vdd, because count moves at the same
* instant and must be past its own ramp when it is read.
stop when v(valid_out) gt $&settled
tran 100p 800n

let last = length(time) - 1
let valid_level = v(valid_out)
let saturated_level = v(saturated_out)
if valid_level[last] lt threshold
  echo "ERROR: valid did not rise"
  quit 1
end

let count = 0
let undefined = 0
let bit = 0
while bit lt 16
  let level = v(count_{$&bit})
  if abs(level[last] - threshold) lt vdd / 4
    let undefined = 1
  end
  if level[last] gt threshold
    let count = count + 2^bit
  end
  let bit = bit + 1
end

meas tran valid_time when v(valid_out)=$&threshold rise=1
let valid_ns = valid_time * 1e9
echo "count = $&count"
echo "valid_time_ns = $&valid_ns"
rusage time

if undefined ne 0
  echo "ERROR: count is undefined"
  quit 1
end
if count ne 256
  echo "ERROR: count differs from 256"
  quit 1
end
if saturated_level[last] gt threshold
  echo "ERROR: saturated is set"
  quit 1
end
quit 0
.endc

.end
