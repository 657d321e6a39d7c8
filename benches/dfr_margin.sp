mcml_dfr_1 saturation margins of the tails and the conducting upper devices at real levels

* Clock and D come from x1 buffers driven at the window's worst levels, and RESET_B is high, so the
* feed switch stands in each tail's path. Every tail and upper-pair device has a replica whose drain,
* gate and source follow the real one's through unity-gain sources, so that the kit model gives its
* VDSAT on the extracted netlist too. benches/dfr_margin.py picks the conducting devices. The replica
* sizes are the template's tail and pair_upper; tests/test_dfr_benches.py holds them equal.
.param vhigh=0.03 vlow=0.24
.param tail_w=2u tail_l=0.5u tail_ng=2 upper_w=3u upper_l=0.13u upper_ng=1
.csparam vhigh={vhigh}
.csparam vlow={vlow}

* SUPPLY AND BIAS
vvdd VDD 0 {vdd}
vsleep SLEEP 0 0
xbias IREF SLEEP VRFP VRFN VDD 0 mcml_sleepbias

* OUTSIDE REFERENCE
* vref over an rppd resistor of the bias cell's reference construction, mirrored into IREF
vrefv RV 0 0.2965
xrext1 RV RV1 0 rppd w=0.5u l=7.025u m=1 b=0
xrext2 RV1 RV2 0 rppd w=0.5u l=7.025u m=1 b=0
xrext3 RV2 RV3 0 rppd w=0.5u l=7.025u m=1 b=0
xrext4 RV3 RS 0 rppd w=0.5u l=7.025u m=1 b=0
vrsense RS 0 0
fref VDD IREF vrsense 1

* CLOCK AND DATA FROM X1 BUFFERS, FLIP-FLOP LOADED BY AN X1 GATE
vci CI 0 {vdd - vhigh}
vcin CIN 0 {vdd - vlow}
xclk CI CIN CLK CLK_N VRFP VRFN VDD 0 mcml_buf_1
vdi DI 0 {vdd - vhigh}
vdin DIN 0 {vdd - vlow}
xdata DI DIN D D_N VRFP VRFN VDD 0 mcml_buf_1
vrb RESET_B 0 {vdd}
xdut D D_N CLK CLK_N RESET_B Q Q_N VRFP VRFN VDD 0 mcml_dfr_1
xload Q Q_N X X_N VRFP VRFN VDD 0 mcml_buf_1

* REPLICAS
.subckt replica sd sg ss w=1u l=0.13u ng=1
ed d 0 sd 0 1
eg g 0 sg 0 1
es s 0 ss 0 1
xm d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
.ends replica
xrtm xdut.TM VRFN 0 replica w={tail_w} l={tail_l} ng={tail_ng}
xrts xdut.TS VRFN 0 replica w={tail_w} l={tail_l} ng={tail_ng}
xrsm xdut.M_N D xdut.SM replica w={upper_w} l={upper_l} ng={upper_ng}
xrsmn xdut.M D_N xdut.SM replica w={upper_w} l={upper_l} ng={upper_ng}
xrhm xdut.M_N xdut.M xdut.HM replica w={upper_w} l={upper_l} ng={upper_ng}
xrhmn xdut.M xdut.M_N xdut.HM replica w={upper_w} l={upper_l} ng={upper_ng}
xrss Q_N xdut.M xdut.SS replica w={upper_w} l={upper_l} ng={upper_ng}
xrssn Q xdut.M_N xdut.SS replica w={upper_w} l={upper_l} ng={upper_ng}
xrhs Q_N Q xdut.HS replica w={upper_w} l={upper_l} ng={upper_ng}
xrhsn Q Q_N xdut.HS replica w={upper_w} l={upper_l} ng={upper_ng}

.control
set num_threads=1
op
let high = v(VDD) - vhigh
let low = v(VDD) - vlow
set high = "$&high"
set low = "$&low"
foreach clock 1 0
  foreach data 1 0
    let level = $low + ($high - $low) * $clock
    alter vci dc = $&level
    let level = $high - ($high - $low) * $clock
    alter vcin dc = $&level
    let level = $low + ($high - $low) * $data
    alter vdi dc = $&level
    let level = $high - ($high - $low) * $data
    alter vdin dc = $&level
    op
    let value = v(xdut.TM)
    echo c{$clock}d{$data}_v_tm = $&value
    let value = v(xdut.TS)
    echo c{$clock}d{$data}_v_ts = $&value
    let value = v(xdut.CM)
    echo c{$clock}d{$data}_v_cm = $&value
    let value = v(xdut.CS)
    echo c{$clock}d{$data}_v_cs = $&value
    let value = v(xdut.SM)
    echo c{$clock}d{$data}_v_sm = $&value
    let value = v(xdut.HM)
    echo c{$clock}d{$data}_v_hm = $&value
    let value = v(xdut.SS)
    echo c{$clock}d{$data}_v_ss = $&value
    let value = v(xdut.HS)
    echo c{$clock}d{$data}_v_hs = $&value
    let value = v(xdut.M)
    echo c{$clock}d{$data}_v_m = $&value
    let value = v(xdut.M_N)
    echo c{$clock}d{$data}_v_m_n = $&value
    let value = v(Q)
    echo c{$clock}d{$data}_v_q = $&value
    let value = v(Q_N)
    echo c{$clock}d{$data}_v_q_n = $&value
    let value = v(D)
    echo c{$clock}d{$data}_v_d = $&value
    let value = v(D_N)
    echo c{$clock}d{$data}_v_d_n = $&value
    let value = @n.xrtm.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_tm = $&value
    let value = @n.xrts.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_ts = $&value
    let value = @n.xrsm.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_sm = $&value
    let value = @n.xrsmn.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_smn = $&value
    let value = @n.xrhm.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_hm = $&value
    let value = @n.xrhmn.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_hmn = $&value
    let value = @n.xrss.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_ss = $&value
    let value = @n.xrssn.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_ssn = $&value
    let value = @n.xrhs.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_hs = $&value
    let value = @n.xrhsn.xm.nsg13_lv_nmos[vdss]
    echo c{$clock}d{$data}_vdss_hsn = $&value
  end
end
.endc
.end
