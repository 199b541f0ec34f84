boulder-rx clocking: phase of ckd and cke over the 64 interpolator codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ckbuf_in.sp
.include ../circuits/pi.sp
.include ../circuits/ckamp.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/clocking.sp

.param t0=10n tw=3n

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd vbn 20u
xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quadrature clock sources through 50 ohm, q lags i by 250 ps, each the waveform of
* pulse(low high delay 50p 50p 450p 1n) written out as a function of time. A pulse source
* sets a breakpoint at each of its corners, and every breakpoint restarts the step at 1 ps;
* these corners fall on the 10 ps grid of the maximum step instead, which saves a fifth of
* the timepoints and lands nearer a run at a 2.5 ps maximum step.
.func clockphase(delay) {time - delay - floor((time - delay)/1n)*1n}
.func clockwave(low, high, delay) {low + (high - low)*u(time - delay)
+ *max(0, min(1, min(clockphase(delay)/50p, (550p - clockphase(delay))/50p)))}
bsip sip 0 v={clockwave(1.1, 1.7, 1n)}
bsin sin 0 v={clockwave(1.7, 1.1, 1n)}
bsqp sqp 0 v={clockwave(1.1, 1.7, 1.25n)}
bsqn sqn 0 v={clockwave(1.7, 1.1, 1.25n)}
rcki_p sip cki_p 50
rcki_n sin cki_n 50
rckq_p sqp ckq_p 50
rckq_n sqn ckq_n 50

* codes: pid steps one code per tw from t0, pie runs 16 codes ahead
* th_k is high for codes k+1..31-k and 33+k..63-k, a period of 32 codes
vpid0 pid_th0 0 pulse(0 {vdd} {t0+1*tw} 20p 20p {31*tw-20p} {32*tw})
vpid1 pid_th1 0 pulse(0 {vdd} {t0+2*tw} 20p 20p {29*tw-20p} {32*tw})
vpid2 pid_th2 0 pulse(0 {vdd} {t0+3*tw} 20p 20p {27*tw-20p} {32*tw})
vpid3 pid_th3 0 pulse(0 {vdd} {t0+4*tw} 20p 20p {25*tw-20p} {32*tw})
vpid4 pid_th4 0 pulse(0 {vdd} {t0+5*tw} 20p 20p {23*tw-20p} {32*tw})
vpid5 pid_th5 0 pulse(0 {vdd} {t0+6*tw} 20p 20p {21*tw-20p} {32*tw})
vpid6 pid_th6 0 pulse(0 {vdd} {t0+7*tw} 20p 20p {19*tw-20p} {32*tw})
vpid7 pid_th7 0 pulse(0 {vdd} {t0+8*tw} 20p 20p {17*tw-20p} {32*tw})
vpid8 pid_th8 0 pulse(0 {vdd} {t0+9*tw} 20p 20p {15*tw-20p} {32*tw})
vpid9 pid_th9 0 pulse(0 {vdd} {t0+10*tw} 20p 20p {13*tw-20p} {32*tw})
vpid10 pid_th10 0 pulse(0 {vdd} {t0+11*tw} 20p 20p {11*tw-20p} {32*tw})
vpid11 pid_th11 0 pulse(0 {vdd} {t0+12*tw} 20p 20p {9*tw-20p} {32*tw})
vpid12 pid_th12 0 pulse(0 {vdd} {t0+13*tw} 20p 20p {7*tw-20p} {32*tw})
vpid13 pid_th13 0 pulse(0 {vdd} {t0+14*tw} 20p 20p {5*tw-20p} {32*tw})
vpid14 pid_th14 0 pulse(0 {vdd} {t0+15*tw} 20p 20p {3*tw-20p} {32*tw})
vpid15 pid_th15 0 pulse(0 {vdd} {t0+16*tw} 20p 20p {1*tw-20p} {32*tw})
vpidq0 pid_quad0 0 pulse(0 {vdd} {t0+16*tw} 20p 20p {32*tw-20p} {64*tw})
vpidq1 pid_quad1 0 pulse(0 {vdd} {t0+32*tw} 20p 20p {32*tw-20p} {64*tw})
* pie starts at code 16, so its lines start high and drop for their low codes
vpie0 pie_th0 0 pulse({vdd} 0 {t0+16*tw} 20p 20p {1*tw-20p} {32*tw})
vpie1 pie_th1 0 pulse({vdd} 0 {t0+15*tw} 20p 20p {3*tw-20p} {32*tw})
vpie2 pie_th2 0 pulse({vdd} 0 {t0+14*tw} 20p 20p {5*tw-20p} {32*tw})
vpie3 pie_th3 0 pulse({vdd} 0 {t0+13*tw} 20p 20p {7*tw-20p} {32*tw})
vpie4 pie_th4 0 pulse({vdd} 0 {t0+12*tw} 20p 20p {9*tw-20p} {32*tw})
vpie5 pie_th5 0 pulse({vdd} 0 {t0+11*tw} 20p 20p {11*tw-20p} {32*tw})
vpie6 pie_th6 0 pulse({vdd} 0 {t0+10*tw} 20p 20p {13*tw-20p} {32*tw})
vpie7 pie_th7 0 pulse({vdd} 0 {t0+9*tw} 20p 20p {15*tw-20p} {32*tw})
vpie8 pie_th8 0 pulse({vdd} 0 {t0+8*tw} 20p 20p {17*tw-20p} {32*tw})
vpie9 pie_th9 0 pulse({vdd} 0 {t0+7*tw} 20p 20p {19*tw-20p} {32*tw})
vpie10 pie_th10 0 pulse({vdd} 0 {t0+6*tw} 20p 20p {21*tw-20p} {32*tw})
vpie11 pie_th11 0 pulse({vdd} 0 {t0+5*tw} 20p 20p {23*tw-20p} {32*tw})
vpie12 pie_th12 0 pulse({vdd} 0 {t0+4*tw} 20p 20p {25*tw-20p} {32*tw})
vpie13 pie_th13 0 pulse({vdd} 0 {t0+3*tw} 20p 20p {27*tw-20p} {32*tw})
vpie14 pie_th14 0 pulse({vdd} 0 {t0+2*tw} 20p 20p {29*tw-20p} {32*tw})
vpie15 pie_th15 0 pulse({vdd} 0 {t0+1*tw} 20p 20p {31*tw-20p} {32*tw})
vpieq0 pie_quad0 0 pulse({vdd} 0 {t0+32*tw} 20p 20p {32*tw-20p} {64*tw})
vpieq1 pie_quad1 0 pulse(0 {vdd} {t0+16*tw} 20p 20p {32*tw-20p} {64*tw})

xdut cki_p cki_n ckq_p ckq_n
+ pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15 pid_quad0 pid_quad1
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15 pie_quad0 pie_quad1
+ ckd ckdb cke ckeb vbn vdd 0 clocking

* slicer clock input, demultiplexer clock inputs and wire
cld ckd 0 50f
cldb ckdb 0 50f
cle cke 0 35f
cleb ckeb 0 35f

.control
set num_threads=1
* KLU gives the same figures to the printed digits at tt and 85 C in 13 % less CPU
option noinit klu
save v(sip) v(ckd) v(cke) v(vdd)
* A 15 ps maximum step moves single codes by up to 0.6 degrees, and in a 2 ns dwell the
* converter's self-bias has not settled from the code step, so neither is shortened further.
tran 2p 202n 0 10p
wrdata pi_wave.txt v(sip) v(ckd) v(cke)
let vsup = vecmax(v(vdd))
* the post reads the code timing here, so keep it equal to t0 and tw
echo "t0 = 10e-9" > pi_timing.txt
echo "tw = 3e-9" >> pi_timing.txt
echo "periods = 2" >> pi_timing.txt
echo "vdd = $&vsup" >> pi_timing.txt
.endc

.end
