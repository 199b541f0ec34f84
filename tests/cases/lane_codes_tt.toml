# Codes for the transistor lane until the logic trains them on the model. Each was chosen from block
# runs at tt, 27 C, on the schematic:
# - dly 3 is the delay code nearest 500 ps in the ffe bench (480 ps at tap 15, 523 ps at code 4).
# - tap 12 gave the largest eye in benches/eye_scan.py (channel, bond wire, front end and FFE with
#   neighbours off, 127 bits): 118.5 mV, against 117.9 mV at tap 11 and 113.4 mV at tap 9.
# - The same run put the eye centre 655 ps after the source's bit edges, 155 ps modulo one UI. The pi
#   bench's phase table puts ckd's rising edge 628.9 ps after the cki_p source crossing at code 5, and
#   that crossing is 25 ps into the lane's clock source, so ckd and ckdb sample 154 ps into each UI.
#   The edge interpolator runs 16 codes later (code 21, 879.4 ps), half a UI after the data clocks.
# - Offset codes are 0 because the lane runs without mismatch.
# - The neighbours' pattern offsets (43 and 86 bits) and skews are the lane's own choice, so that no
#   neighbour edge lines up with the victim's.
tap = 12
dly = 3
pi_data = 5
neighbour_skew_ps = [130, -170]

[offset]
de = 0
do = 0
ee = 0
eo = 0
