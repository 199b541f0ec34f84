* behavioural stand-in: tanh comparator into a flip-flop, 40 ps clock to q
.subckt slicer inp inn clk q qb off0 off1 off2 off3 off4 off5 off6 vbn vdd vss
bcmp c vss v = 0.9 + 0.9*tanh(100*(v(inp) - v(inn)))
aadc [c clk] [cd clkd] adcb
aff cd clkd null null q_d qb_d dff
adac [q_d qb_d] [q qb] dacb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=40p rise_delay=1p fall_delay=1p)
.ends
