tap = 9
dly = 3
pi_data = 0
neighbour_skew_ps = [130, -170]

[offset]
de = 0
do = 0
ee = 0
eo = 0
