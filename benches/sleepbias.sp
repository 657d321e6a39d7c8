MCML bias cell with 30 x1 gates: tail-line level, sleep current and wake-up

* The outside reference is a PMOS mirror from VDD whose core current follows REF_ON, and IREF_EN is
* not SLEEP. The parameter tref delays the reference core after IREF_EN rises, so that a slow outside
* reference can be folded into the wrapper's wake-up count. Its default of 0 is a reference that
* starts at once.
.param tref=0
* The wake-up rows shorten the sleep and take a 1 ns step limit, because the 10 ns default put the
* last sample outside the band up to a step early.
.param tmax=10n
.csparam tmax={tmax}
.param tsleep=5u tlong=200u tsettle=5u tedge=1n
.param twake={tsleep + tlong} tend={tsleep + tlong + tsettle + tref}
.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam tlong={tlong}
.csparam tend={tend}
.csparam vsupply={vdd}

* SUPPLY AND CONTROLS
vvdd VDD 0 {vdd}
vsleep SLEEP 0 pwl(0 0 {tsleep} 0 {tsleep + tedge} {vdd} {twake} {vdd} {twake + tedge} 0)
ven IREF_EN 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep + tedge} 0 {twake} 0 {twake + tedge} {vdd})
vcore REF_ON 0 pwl(0 1 {tsleep} 1 {tsleep + tedge} 0 {twake + tref} 0 {twake + tref + tedge} 1)
van A_N 0 {vdd - 0.3}

* OUTSIDE REFERENCE
* The core current is vref over an rppd resistor of the bias cell's reference construction, so that
* the swing IREF * R is a resistor ratio; the enabled PMOS mirror carries it into IREF.
vrefv RV 0 0.2965
xrext1 RV RV1 0 rppd w=0.5u l=7.025u m=1 b=0
xrext2 RV1 RV2 0 rppd w=0.5u l=7.025u m=1 b=0
xrext3 RV2 RV3 0 rppd w=0.5u l=7.025u m=1 b=0
xrext4 RV3 RS 0 rppd w=0.5u l=7.025u m=1 b=0
vrsense RS 0 0
bcore REF_G 0 i = i(vrsense) * min(max(v(REF_ON), 0), 1)
xrefd REF_G REF_G VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
xrefo IREF REF_G VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
xrefoff REF_G IREF_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* BIAS CELL AND 30 X1 GATES
xbias IREF SLEEP VRFP VRFN VDD 0 mcml_sleepbias
xbuf1 VDD A_N X1 X1_N VRFP VRFN VDD 0 mcml_buf_1
xbuf2 VDD A_N X2 X2_N VRFP VRFN VDD 0 mcml_buf_1
xbuf3 VDD A_N X3 X3_N VRFP VRFN VDD 0 mcml_buf_1
xbuf4 VDD A_N X4 X4_N VRFP VRFN VDD 0 mcml_buf_1
xbuf5 VDD A_N X5 X5_N VRFP VRFN VDD 0 mcml_buf_1
xbuf6 VDD A_N X6 X6_N VRFP VRFN VDD 0 mcml_buf_1
xbuf7 VDD A_N X7 X7_N VRFP VRFN VDD 0 mcml_buf_1
xbuf8 VDD A_N X8 X8_N VRFP VRFN VDD 0 mcml_buf_1
xbuf9 VDD A_N X9 X9_N VRFP VRFN VDD 0 mcml_buf_1
xbuf10 VDD A_N X10 X10_N VRFP VRFN VDD 0 mcml_buf_1
xbuf11 VDD A_N X11 X11_N VRFP VRFN VDD 0 mcml_buf_1
xbuf12 VDD A_N X12 X12_N VRFP VRFN VDD 0 mcml_buf_1
xbuf13 VDD A_N X13 X13_N VRFP VRFN VDD 0 mcml_buf_1
xbuf14 VDD A_N X14 X14_N VRFP VRFN VDD 0 mcml_buf_1
xbuf15 VDD A_N X15 X15_N VRFP VRFN VDD 0 mcml_buf_1
xbuf16 VDD A_N X16 X16_N VRFP VRFN VDD 0 mcml_buf_1
xbuf17 VDD A_N X17 X17_N VRFP VRFN VDD 0 mcml_buf_1
xbuf18 VDD A_N X18 X18_N VRFP VRFN VDD 0 mcml_buf_1
xbuf19 VDD A_N X19 X19_N VRFP VRFN VDD 0 mcml_buf_1
xbuf20 VDD A_N X20 X20_N VRFP VRFN VDD 0 mcml_buf_1
xbuf21 VDD A_N X21 X21_N VRFP VRFN VDD 0 mcml_buf_1
xbuf22 VDD A_N X22 X22_N VRFP VRFN VDD 0 mcml_buf_1
xbuf23 VDD A_N X23 X23_N VRFP VRFN VDD 0 mcml_buf_1
xbuf24 VDD A_N X24 X24_N VRFP VRFN VDD 0 mcml_buf_1
xbuf25 VDD A_N X25 X25_N VRFP VRFN VDD 0 mcml_buf_1
xbuf26 VDD A_N X26 X26_N VRFP VRFN VDD 0 mcml_buf_1
xbuf27 VDD A_N X27 X27_N VRFP VRFN VDD 0 mcml_buf_1
xbuf28 VDD A_N X28 X28_N VRFP VRFN VDD 0 mcml_buf_1
xbuf29 VDD A_N X29 X29_N VRFP VRFN VDD 0 mcml_buf_1
xbuf30 VDD A_N X30 X30_N VRFP VRFN VDD 0 mcml_buf_1

.control
set num_threads=1
tran 10n $&tend 0 $&tmax

* ACTIVE AND SLEEP AVERAGES
let active = (time ge tsleep - 4u) * (time le tsleep - 0.1u)
let asleep = (time ge twake - tlong / 2) * (time le twake - 0.1u)
let span = integ(active)
let vrfn_int = integ(v(VRFN) * active)
let vrfp_int = integ(v(VRFP) * active)
let act_int = integ(i(vvdd) * active)
let last = length(time) - 1
let vrfn_v = vrfn_int[last] / span[last]
let vrfp_v = vrfp_int[last] / span[last]
let i_active_ua = -1e6 * act_int[last] / span[last]
let span = integ(asleep)
let slp_int = integ(i(vvdd) * asleep)
let i_sleep_ua = -1e6 * slp_int[last] / span[last]
let sleep_pct = 100 * i_sleep_ua / i_active_ua
let vrfp_slp_int = integ(v(VRFP) * asleep)
let vrfp_sleep_v = vrfp_slp_int[last] / span[last]
let out_int = integ(v(X1_N) * asleep)
let out_sleep_v = out_int[last] / span[last]
let out_sleep_drop_mv = 1000 * abs(vsupply - out_sleep_v)

* WAKE-UP
* The last time a line is outside 1 % of its active level, counted from SLEEP falling. A line that
* stays in the band from SLEEP falling on has no such time and wakes at once.
let after = time ge twake
let vrfn_out = vecmax(time * after * (abs(v(VRFN) - vrfn_v) gt 0.01 * vrfn_v))
let vrfp_out = vecmax(time * after * (abs(v(VRFP) - vrfp_v) gt 0.01 * vrfp_v))
let vrfn_out = vrfn_out + (twake - vrfn_out) * (vrfn_out lt twake)
let vrfp_out = vrfp_out + (twake - vrfp_out) * (vrfp_out lt twake)

echo "vrfn_v = $&vrfn_v"
echo "vrfp_v = $&vrfp_v"
echo "i_active_ua = $&i_active_ua"
echo "i_sleep_ua = $&i_sleep_ua"
echo "sleep_pct = $&sleep_pct"
echo "vrfp_sleep_v = $&vrfp_sleep_v"
echo "out_sleep_v = $&out_sleep_v"
echo "out_sleep_drop_mv = $&out_sleep_drop_mv"
if vrfn_out < tend - 1u
  let wake_ns = (vrfn_out - twake) * 1e9
  echo "wake_ns = $&wake_ns"
else
  echo "VRFN did not settle to 1 % after SLEEP fell"
end
if vrfp_out < tend - 1u
  let vrfp_wake_ns = (vrfp_out - twake) * 1e9
  echo "vrfp_wake_ns = $&vrfp_wake_ns"
else
  echo "VRFP did not settle to 1 % after SLEEP fell"
end
.endc
.end
