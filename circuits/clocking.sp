.subckt clocking cki_p cki_n ckq_p ckq_n
+ pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15 pid_quad0 pid_quad1
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15 pie_quad0 pie_quad1
+ ckd ckdb cke ckeb vbn vdd vss

xin cki_p cki_n ckq_p ckq_n i_p i_n q_p q_n vbn vdd vss ckbuf_in

xpid i_p i_n q_p q_n
+ pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15
+ pid_quad0 pid_quad1 pdp pdn vbn vdd vss pi
xpie i_p i_n q_p q_n
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15
+ pie_quad0 pie_quad1 pep pen vbn vdd vss pi

xapd pdp pdn adp adn vbn vdd vss ckamp
xape pep pen aep aen vbn vdd vss ckamp

xcvd adp adn ckd ckdb vdd vss cml2cmos
xcve aep aen cke ckeb vdd vss cml2cmos

.ends
