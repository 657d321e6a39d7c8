MCML x1 buffer: output swing at one bias point, beside the triode parameters of a lone load

* VRFP and VRFN are held near the bias cell's typical levels. A second buffer, with its tail and pair
* off, serves as a lone load and is probed at 10 mV drain bias only. Its beta and threshold feed the
* square-law hand value RD = 1 / (beta * (VSG - VT - swing / 2)), so that RD never comes from the
* first buffer's own operating point.
.param vrfp=0.31 vrfn=0.46 vsd_lin=0.01 dvsg=0.005
.csparam vrfp={vrfp}
.csparam vsd_lin={vsd_lin}
.csparam dvsg={dvsg}

* BUFFER, INPUT STEERED TO X HIGH
vvdd VDD 0 {vdd}
vdut VDUT 0 {vdd}
vvrfp VRFP 0 {vrfp}
vvrfn VRFN 0 {vrfn}
van A_N 0 {vdd - 0.3}
xdut VDUT A_N X X_N VRFP VRFN VDUT 0 mcml_buf_1

* LONE LOAD
vgate LG 0 {vrfp}
vlin LD 0 {vdd - vsd_lin}
xlone 0 0 LD VDD LG 0 VDD 0 mcml_buf_1

.control
set num_threads=1
op
let swing_v = v(X) - v(X_N)
let ib_ua = -1e6 * i(vdut)
let vsg_v = v(VDD) - v(VRFP)
let id_mid = i(vlin)
set swing = "$&swing_v"
set ib = "$&ib_ua"
set vsg = "$&vsg_v"
set idmid = "$&id_mid"
let vg = vrfp - dvsg
alter vgate dc = $&vg
op
let id_up = i(vlin)
set idup = "$&id_up"
let vg = vrfp + dvsg
alter vgate dc = $&vg
op
let beta_ua_v2 = 1e6 * ($idup - i(vlin)) / (2 * dvsg * vsd_lin)
let vt_v = $vsg - vsd_lin / 2 - $idmid / (beta_ua_v2 * 1e-6 * vsd_lin)
echo "swing_v = $swing"
echo "ib_ua = $ib"
echo "vsg_v = $vsg"
echo "beta_ua_v2 = $&beta_ua_v2"
echo "vt_v = $&vt_v"
.endc
.end
