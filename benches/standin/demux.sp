* behavioural stand-in: the planned retiming and 1:2:2 structure in xspice flip-flops
.subckt demux q_de q_do q_ee q_eo ckd ckdb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4 vdd vss
ain [q_de q_do q_ee q_eo ckd ckdb] [g_de g_do g_ee g_eo k1 k1b] adcb
ar_de g_de k1b null null a_de null dff
ar_eo g_eo k1b null null a_eo null dff
ar_do g_do k1 null null b_do null dff
ar_ee g_ee k1 null null b_ee null dff
aa_do b_do k1b null null a_do null dff
aa_ee b_ee k1b null null a_ee null dff
adiv2 c2b k1 null null c2 c2b dff
adiv4 c4b c2 null null c4 c4b dff
af0_de a_de c2 null null de_f0 null dff
af1_de a_de c2b null null de_f1 null dff
afr_de de_f0 c2b null null de_f0r null dff
ag0_de_f0r de_f0r c4 null null de_f0r_g0 null dff
ag1_de_f0r de_f0r c4b null null de_f0r_g1 null dff
agr_de_f0r de_f0r_g0 c4b null null de_f0r_g0r null dff
ag0_de_f1 de_f1 c4 null null de_f1_g0 null dff
ag1_de_f1 de_f1 c4b null null de_f1_g1 null dff
agr_de_f1 de_f1_g0 c4b null null de_f1_g0r null dff
af0_do a_do c2 null null do_f0 null dff
af1_do a_do c2b null null do_f1 null dff
afr_do do_f0 c2b null null do_f0r null dff
ag0_do_f0r do_f0r c4 null null do_f0r_g0 null dff
ag1_do_f0r do_f0r c4b null null do_f0r_g1 null dff
agr_do_f0r do_f0r_g0 c4b null null do_f0r_g0r null dff
ag0_do_f1 do_f1 c4 null null do_f1_g0 null dff
ag1_do_f1 do_f1 c4b null null do_f1_g1 null dff
agr_do_f1 do_f1_g0 c4b null null do_f1_g0r null dff
af0_ee a_ee c2 null null ee_f0 null dff
af1_ee a_ee c2b null null ee_f1 null dff
afr_ee ee_f0 c2b null null ee_f0r null dff
ag0_ee_f0r ee_f0r c4 null null ee_f0r_g0 null dff
ag1_ee_f0r ee_f0r c4b null null ee_f0r_g1 null dff
agr_ee_f0r ee_f0r_g0 c4b null null ee_f0r_g0r null dff
ag0_ee_f1 ee_f1 c4 null null ee_f1_g0 null dff
ag1_ee_f1 ee_f1 c4b null null ee_f1_g1 null dff
agr_ee_f1 ee_f1_g0 c4b null null ee_f1_g0r null dff
af0_eo a_eo c2 null null eo_f0 null dff
af1_eo a_eo c2b null null eo_f1 null dff
afr_eo eo_f0 c2b null null eo_f0r null dff
ag0_eo_f0r eo_f0r c4 null null eo_f0r_g0 null dff
ag1_eo_f0r eo_f0r c4b null null eo_f0r_g1 null dff
agr_eo_f0r eo_f0r_g0 c4b null null eo_f0r_g0r null dff
ag0_eo_f1 eo_f1 c4 null null eo_f1_g0 null dff
ag1_eo_f1 eo_f1 c4b null null eo_f1_g1 null dff
agr_eo_f1 eo_f1_g0 c4b null null eo_f1_g0r null dff
aout [do_f0r_g0r de_f0r_g0r do_f1_g0r de_f1_g0r do_f0r_g1 de_f0r_g1 do_f1_g1 de_f1_g1 ee_f0r_g0r eo_f0r_g0r ee_f1_g0r eo_f1_g0r ee_f0r_g1 eo_f0r_g1 ee_f1_g1 eo_f1_g1 c4] [d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4] dacb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=40p rise_delay=1p fall_delay=1p ic=0)
.ends
