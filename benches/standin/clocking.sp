* behavioural stand-in: ideal sine-weighted interpolation of i and q, tanh limiter
.subckt clocking cki_p cki_n ckq_p ckq_n pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15 pid_quad0 pid_quad1
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15 pie_quad0 pie_quad1 ckd ckdb cke ckeb vbn vdd vss
bphd phd vss v = (16*(2*(v(pid_quad1)>0.9)+(v(pid_quad0)>0.9))+(v(pid_th0)>0.9)+(v(pid_th1)>0.9)+(v(pid_th2)>0.9)+(v(pid_th3)>0.9)+(v(pid_th4)>0.9)+(v(pid_th5)>0.9)+(v(pid_th6)>0.9)+(v(pid_th7)>0.9)+(v(pid_th8)>0.9)+(v(pid_th9)>0.9)+(v(pid_th10)>0.9)+(v(pid_th11)>0.9)+(v(pid_th12)>0.9)+(v(pid_th13)>0.9)+(v(pid_th14)>0.9)+(v(pid_th15)>0.9))*0.0981748
bxd xd vss v = cos(v(phd))*(v(cki_p)-v(cki_n)) + sin(v(phd))*(v(ckq_p)-v(ckq_n))
bpd pd vss v = 0.9 + 0.9*tanh(20*v(xd))
bnd nd vss v = 0.9 - 0.9*tanh(20*v(xd))
rpd pd ckd 100
rnd nd ckdb 100
cpd ckd vss 0.15p
cnd ckdb vss 0.15p
bphe phe vss v = (16*(2*(v(pie_quad1)>0.9)+(v(pie_quad0)>0.9))+(v(pie_th0)>0.9)+(v(pie_th1)>0.9)+(v(pie_th2)>0.9)+(v(pie_th3)>0.9)+(v(pie_th4)>0.9)+(v(pie_th5)>0.9)+(v(pie_th6)>0.9)+(v(pie_th7)>0.9)+(v(pie_th8)>0.9)+(v(pie_th9)>0.9)+(v(pie_th10)>0.9)+(v(pie_th11)>0.9)+(v(pie_th12)>0.9)+(v(pie_th13)>0.9)+(v(pie_th14)>0.9)+(v(pie_th15)>0.9))*0.0981748
bxe xe vss v = cos(v(phe))*(v(cki_p)-v(cki_n)) + sin(v(phe))*(v(ckq_p)-v(ckq_n))
bpe pe vss v = 0.9 + 0.9*tanh(20*v(xe))
bne ne vss v = 0.9 - 0.9*tanh(20*v(xe))
rpe pe cke 100
rne ne ckeb 100
cpe cke vss 0.15p
cne ckeb vss 0.15p
.ends
