MCML buffers on the real bias cell: output levels and swing in both input states, and tail current

* Inputs sit at the worst levels of the output window (VDD - 0.03 V and VDD - 0.24 V), so the swing is
* what a buffer restores from the weakest input that another cell may deliver.
* SLEEP is tied low for the whole run, so the reference never meets an open switch.
* Each buffer under test has a supply source of its own, so that source carries its tail current only.
.param vhigh=0.03 vlow=0.24
.csparam vhigh={vhigh}
.csparam vlow={vlow}

* SUPPLY, BIAS AND INPUTS
vvdd VDD 0 {vdd}
vvdd1 VDD1 0 {vdd}
vvdd2 VDD2 0 {vdd}
vsleep SLEEP 0 0
xbias IREF SLEEP VRFP VRFN VDD 0 mcml_sleepbias
va A 0 {vdd - vhigh}
van A_N 0 {vdd - vlow}

* OUTSIDE REFERENCE
* vref over an rppd resistor of the bias cell's reference construction, mirrored into IREF
vrefv RV 0 0.2965
xrext1 RV RV1 0 rppd w=0.5u l=7.025u m=1 b=0
xrext2 RV1 RV2 0 rppd w=0.5u l=7.025u m=1 b=0
xrext3 RV2 RV3 0 rppd w=0.5u l=7.025u m=1 b=0
xrext4 RV3 RS 0 rppd w=0.5u l=7.025u m=1 b=0
vrsense RS 0 0
fref VDD IREF vrsense 1

* BUFFERS, EACH LOADED BY A SECOND X1 GATE
xbuf1 A A_N X1 X1_N VRFP VRFN VDD1 0 mcml_buf_1
xload1 X1 X1_N L1 L1_N VRFP VRFN VDD 0 mcml_buf_1
xbuf2 A A_N X2 X2_N VRFP VRFN VDD2 0 mcml_buf_2
xload2 X2 X2_N L2 L2_N VRFP VRFN VDD 0 mcml_buf_1

.control
set num_threads=1
op
let x1_high_v = v(X1)
let x1_low_v = v(X1_N)
let x2_high_v = v(X2)
let x2_low_v = v(X2_N)
let itail_x1_ua = -1e6 * i(vvdd1)
let itail_x2_ua = -1e6 * i(vvdd2)
set x1h = "$&x1_high_v"
set x1l = "$&x1_low_v"
set x2h = "$&x2_high_v"
set x2l = "$&x2_low_v"
set it1 = "$&itail_x1_ua"
set it2 = "$&itail_x2_ua"
let va_low = v(VDD) - vlow
alter va dc = $&va_low
let van_high = v(VDD) - vhigh
alter van dc = $&van_high
op

* The lesser swing of the two input states
let sx1 = v(X1_N) - v(X1)
let sx2 = v(X2_N) - v(X2)
let swing_x1_v = $x1h - $x1l
let swing_x2_v = $x2h - $x2l
if sx1 < swing_x1_v
  let swing_x1_v = sx1
end
if sx2 < swing_x2_v
  let swing_x2_v = sx2
end
echo "swing_x1_v = $&swing_x1_v"
echo "swing_x2_v = $&swing_x2_v"
echo "itail_x1_ua = $it1"
echo "itail_x2_ua = $it2"
.endc
.end
