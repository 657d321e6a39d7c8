mcml_dfr_1 reset and release against its Verilog model, with a sharp and a slow RESET_B edge

* Two flip-flops share the clock and D, each from an x1 buffer at the window's worst levels, and take
* the same RESET_B schedule: xsharp from a 20 ps ramp, xslow from a kit inverter loaded with 50 fF (a
* macro's RESET_B column). The clock rises at 2 ns and every 4 ns after; D is 1 throughout, opposing
* the reset. RESET_B is low from the start, released 1 ns before the rise at 14 ns, asserted at 19 ns
* (CLK high), released 1 ns after the rise at 22 ns, asserted at 29 ns (CLK low) and released 1 ns
* before the rise at 34 ns. benches/dfr_reset.py reads wave.txt and prints the figures.
.param vhigh=0.03 vlow=0.24 tedge=50p period=4n load=2f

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

* CLOCK AND DATA FROM X1 BUFFERS
vci CI 0 pulse({vdd - vlow} {vdd - vhigh} {period / 2} {tedge} {tedge} {period / 2 - tedge} {period})
vcin CIN 0 pulse({vdd - vhigh} {vdd - vlow} {period / 2} {tedge} {tedge} {period / 2 - tedge} {period})
xclk CI CIN CLK CLK_N VRFP VRFN VDD 0 mcml_buf_1
vdi DI 0 {vdd - vhigh}
vdin DIN 0 {vdd - vlow}
xdata DI DIN D D_N VRFP VRFN VDD 0 mcml_buf_1

* RESET_B
vrsharp RB_SHARP 0 pwl(0 0 13n 0 13.02n {vdd} 19n {vdd} 19.02n 0 23n 0 23.02n {vdd} 29n {vdd} 29.02n 0
+ 33n 0 33.02n {vdd})
vrin RB_IN 0 pwl(0 {vdd} 13n {vdd} 13.02n 0 19n 0 19.02n {vdd} 23n {vdd} 23.02n 0 29n 0 29.02n {vdd}
+ 33n {vdd} 33.02n 0)
xinv RB_SLOW RB_IN VDD 0 sg13g2_inv_1
crslow RB_SLOW 0 50f

* FLIP-FLOPS
xsharp D D_N CLK CLK_N RB_SHARP QA QA_N VRFP VRFN VDD 0 mcml_dfr_1
xslow D D_N CLK CLK_N RB_SLOW QB QB_N VRFP VRFN VDD 0 mcml_dfr_1
cqa QA 0 {load}
cqan QA_N 0 {load}
cqb QB 0 {load}
cqbn QB_N 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 38n
wrdata wave.txt v(VDD) v(CLK) v(CLK_N) v(D) v(D_N) v(RB_SHARP) v(QA) v(QA_N) v(xsharp.M) v(xsharp.M_N) v(RB_SLOW) v(QB) v(QB_N) v(xslow.M) v(xslow.M_N)
.endc
.end
