.subckt pi i_p i_n q_p q_n
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ quad0 quad1 outp outn vbn vdd vss

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=0.68 $ 300 ohm, 580 mV full step at 1.9 mA
xrln vdd outn vss sky130_fd_pr__res_high_po w=2 l=0.68 $ 300 ohm, 580 mV full step at 1.9 mA
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF, 200 ps pole turns the summed steps into a near sine
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF, 200 ps pole turns the summed steps into a near sine
cwp outp vss 10f $ wire estimate
cwn outn vss 10f $ wire estimate

* signed pairs, quad0 inverts i, quad1 inverts q
xmia outn i_p sia vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmib outp i_n sia vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmic outp i_p sic vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmid outn i_n sic vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmqa outn q_p sqa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmqb outp q_n sqa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmqc outp q_p sqc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely
xmqd outn q_n sqc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.25 V at 1.9 mA, so even a full pair switches completely

* sign select
xssia sia quad0b busi vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 0.1 V drop at 1.9 mA
xssic sic quad0 busi vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 0.1 V drop at 1.9 mA
xssqa sqa quad1b busq vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 0.1 V drop at 1.9 mA
xssqc sqc quad1 busq vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 0.1 V drop at 1.9 mA
xnquad0 quad0b quad0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpquad0 quad0b quad0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xnquad1 quad1b quad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpquad1 quad1b quad1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xbia sia vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA bleed, no pair tail floats
xbic sic vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA bleed, cancels the bleed of its twin
xbqa sqa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA bleed, no pair tail floats
xbqc sqc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA bleed, cancels the bleed of its twin
cwbi busi vss 15f $ wire estimate, bus along 16 units
cwbq busq vss 15f $ wire estimate, bus along 16 units

* unit cells, th high steers the unit to q
xu0 u0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 uA, weighted so the sine sum steps evenly in phase
xsq0 busq th0 u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi0 busi th0b u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni0 th0b th0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi0 th0b th0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu1 u1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA, weighted so the sine sum steps evenly in phase
xsq1 busq th1 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi1 busi th1b u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni1 th1b th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi1 th1b th1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu2 u2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 uA, weighted so the sine sum steps evenly in phase
xsq2 busq th2 u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi2 busi th2b u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni2 th2b th2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi2 th2b th2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu3 u3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 uA, weighted so the sine sum steps evenly in phase
xsq3 busq th3 u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi3 busi th3b u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni3 th3b th3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi3 th3b th3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu4 u4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq4 busq th4 u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi4 busi th4b u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni4 th4b th4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi4 th4b th4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu5 u5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq5 busq th5 u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi5 busi th5b u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni5 th5b th5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi5 th5b th5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu6 u6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq6 busq th6 u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi6 busi th6b u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni6 th6b th6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi6 th6b th6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu7 u7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq7 busq th7 u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi7 busi th7b u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni7 th7b th7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi7 th7b th7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu8 u8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq8 busq th8 u8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi8 busi th8b u8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni8 th8b th8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi8 th8b th8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu9 u9 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq9 busq th9 u9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi9 busi th9b u9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni9 th9b th9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi9 th9b th9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu10 u10 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq10 busq th10 u10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi10 busi th10b u10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni10 th10b th10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi10 th10b th10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu11 u11 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, weighted so the sine sum steps evenly in phase
xsq11 busq th11 u11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi11 busi th11b u11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni11 th11b th11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi11 th11b th11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu12 u12 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 uA, weighted so the sine sum steps evenly in phase
xsq12 busq th12 u12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi12 busi th12b u12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni12 th12b th12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi12 th12b th12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu13 u13 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 uA, weighted so the sine sum steps evenly in phase
xsq13 busq th13 u13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi13 busi th13b u13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni13 th13b th13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi13 th13b th13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu14 u14 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA, weighted so the sine sum steps evenly in phase
xsq14 busq th14 u14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi14 busi th14b u14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni14 th14b th14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi14 th14b th14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xu15 u15 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 uA, weighted so the sine sum steps evenly in phase
xsq15 busq th15 u15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xsi15 busi th15b u15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 V drop at 180 uA
xni15 th15b th15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
xpi15 th15b th15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size

.ends
