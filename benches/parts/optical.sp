* vcsel, fibre and photodiode of the optical link

* ladder values printed by benches/channel_fit.py (defaults: 335 MHz pole, 3 GHz section at Q 0.7)
.subckt optical_link emf anode kbias
rsource emf n1 50
cvcsel n1 0 19.8081p
lfibre n1 n2 3.7834n
cfibre n2 0 0.7137p
rterm n2 0 50

* photocurrent 2 mS times the termination voltage (1 mA per volt of emf at dc), into the anode
gphoto cathode anode n2 0 2m
cpd anode cathode 61f
cdecouple cathode 0 1n
rcathode kbias cathode 2k
ranode anode 0 2k
.ends optical_link
