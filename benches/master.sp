master alone at code 16: its period at each threshold
.include cells/sabrel.sp
.include cells/tune_master.sp
vdd vdd 0 {vdd}
iref vdd iref 10u

* code 16 on the tune dac, master on, beta2 from 14 us
vtc5 tc5 0 0
vtc4 tc4 0 {vdd}
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
ven master_en 0 pwl(0 0 1u 0 1.001u {vdd})
vbeta beta_sel 0 pwl(0 0 14u 0 14.001u {vdd})
cosc osc 0 5f
xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd 0 sabrel_tune

.control
set num_threads=1
save osc
tran 5n 30u
* periods from rising edges of osc: 8 periods at beta1 after 5 us, 8 at beta2 after 18 us; an edge
* that a measure can't find keeps the late default, so a stopped master reads oscillates = 0
let t1a = 1
let t1b = 1
let t2a = 1
let t2b = 1
meas tran t1a when v(osc)=0.9 rise=1 from=5u
meas tran t1b when v(osc)=0.9 rise=9 from=5u
meas tran t2a when v(osc)=0.9 rise=1 from=18u
meas tran t2b when v(osc)=0.9 rise=9 from=18u
let period1_ns = (t1b - t1a) / 8 * 1e9
let period2_ns = (t2b - t2a) / 8 * 1e9
let difference_ns = period2_ns - period1_ns
* oscillating: both periods found, both within their own window and beta2's the longer
let oscillates = (t1b lt 14e-6) * (t2b lt 30e-6) * (period2_ns gt period1_ns)
if oscillates gt 0
  echo "period1_ns = $&period1_ns"
  echo "period2_ns = $&period2_ns"
  echo "difference_ns = $&difference_ns"
else
  echo "the master did not oscillate at both thresholds, so no period is printed"
end
echo "oscillates = $&oscillates"
.endc
.end
