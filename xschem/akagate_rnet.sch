v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematics/akagate_rnet.py} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=O1}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=O2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=P}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=N}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=REF}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=PDB}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RPIN1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=O1}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=pin1}
T {r3, 3 units of 40k, w 1u} 20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RPIN2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=pin1}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=pin2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RPIN3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=pin2}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=P}
C {sg13g2_pr/rppd.sym} 150 -200 0 0 {name=RNIN1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -230 0 1 {name=l7 lab=O2}
C {lab_pin.sym} 150 -170 0 1 {name=l8 lab=nin1}
T {r3, 3 units} 170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -100 0 0 {name=RNIN2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -130 0 1 {name=l9 lab=nin1}
C {lab_pin.sym} 150 -70 0 1 {name=l10 lab=nin2}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RNIN3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 1 {name=l11 lab=nin2}
C {lab_pin.sym} 150 30 0 1 {name=l12 lab=N}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RPREF1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l13 lab=P}
C {lab_pin.sym} 300 -170 0 1 {name=l14 lab=pref1}
T {r4, 12 units} 320 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RPREF2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l15 lab=pref1}
C {lab_pin.sym} 300 -70 0 1 {name=l16 lab=pref2}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RPREF3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l17 lab=pref2}
C {lab_pin.sym} 300 30 0 1 {name=l18 lab=pref3}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RPREF4 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l19 lab=pref3}
C {lab_pin.sym} 300 130 0 1 {name=l20 lab=pref4}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RPREF5 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l21 lab=pref4}
C {lab_pin.sym} 300 230 0 1 {name=l22 lab=pref5}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RPREF6 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l23 lab=pref5}
C {lab_pin.sym} 300 330 0 1 {name=l24 lab=pref6}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RPREF7 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l25 lab=pref6}
C {lab_pin.sym} 300 430 0 1 {name=l26 lab=pref7}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RPREF8 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 1 {name=l27 lab=pref7}
C {lab_pin.sym} 300 530 0 1 {name=l28 lab=pref8}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RPREF9 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l29 lab=pref8}
C {lab_pin.sym} 300 630 0 1 {name=l30 lab=pref9}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RPREF10 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 1 {name=l31 lab=pref9}
C {lab_pin.sym} 300 730 0 1 {name=l32 lab=pref10}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RPREF11 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 1 {name=l33 lab=pref10}
C {lab_pin.sym} 300 830 0 1 {name=l34 lab=pref11}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=RPREF12 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l35 lab=pref11}
C {lab_pin.sym} 300 930 0 1 {name=l36 lab=REF}
C {sg13g2_pr/rppd.sym} 450 -200 0 0 {name=RNOUT1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -230 0 1 {name=l37 lab=N}
C {lab_pin.sym} 450 -170 0 1 {name=l38 lab=nout1}
T {r4, 12 units} 470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -100 0 0 {name=RNOUT2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -130 0 1 {name=l39 lab=nout1}
C {lab_pin.sym} 450 -70 0 1 {name=l40 lab=nout2}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RNOUT3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 1 {name=l41 lab=nout2}
C {lab_pin.sym} 450 30 0 1 {name=l42 lab=nout3}
C {sg13g2_pr/rppd.sym} 450 100 0 0 {name=RNOUT4 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 1 {name=l43 lab=nout3}
C {lab_pin.sym} 450 130 0 1 {name=l44 lab=nout4}
C {sg13g2_pr/rppd.sym} 450 200 0 0 {name=RNOUT5 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 170 0 1 {name=l45 lab=nout4}
C {lab_pin.sym} 450 230 0 1 {name=l46 lab=nout5}
C {sg13g2_pr/rppd.sym} 450 300 0 0 {name=RNOUT6 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 270 0 1 {name=l47 lab=nout5}
C {lab_pin.sym} 450 330 0 1 {name=l48 lab=nout6}
C {sg13g2_pr/rppd.sym} 450 400 0 0 {name=RNOUT7 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 370 0 1 {name=l49 lab=nout6}
C {lab_pin.sym} 450 430 0 1 {name=l50 lab=nout7}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=RNOUT8 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 470 0 1 {name=l51 lab=nout7}
C {lab_pin.sym} 450 530 0 1 {name=l52 lab=nout8}
C {sg13g2_pr/rppd.sym} 450 600 0 0 {name=RNOUT9 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 570 0 1 {name=l53 lab=nout8}
C {lab_pin.sym} 450 630 0 1 {name=l54 lab=nout9}
C {sg13g2_pr/rppd.sym} 450 700 0 0 {name=RNOUT10 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 670 0 1 {name=l55 lab=nout9}
C {lab_pin.sym} 450 730 0 1 {name=l56 lab=nout10}
C {sg13g2_pr/rppd.sym} 450 800 0 0 {name=RNOUT11 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 770 0 1 {name=l57 lab=nout10}
C {lab_pin.sym} 450 830 0 1 {name=l58 lab=nout11}
C {sg13g2_pr/rppd.sym} 450 900 0 0 {name=RNOUT12 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 870 0 1 {name=l59 lab=nout11}
C {lab_pin.sym} 450 930 0 1 {name=l60 lab=OUT}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RPRET1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=l61 lab=P}
C {lab_pin.sym} 600 -170 0 1 {name=l62 lab=pret1}
T {r5, 2 units} 620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RPRET2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l63 lab=pret1}
C {lab_pin.sym} 600 -70 0 1 {name=l64 lab=RET}
C {sg13g2_pr/rppd.sym} 750 -200 0 0 {name=RNRET1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -230 0 1 {name=l65 lab=N}
C {lab_pin.sym} 750 -170 0 1 {name=l66 lab=nret1}
T {r5, 2 units} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -100 0 0 {name=RNRET2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -130 0 1 {name=l67 lab=nret1}
C {lab_pin.sym} 750 -70 0 1 {name=l68 lab=RET}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MRET l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l69 lab=RET}
C {lab_pin.sym} 880 -200 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 920 -170 0 1 {name=l71 lab=STACK}
C {lab_pin.sym} 920 -200 0 1 {name=l72 lab=VSS}
T {short L leaks least} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MRETLOW l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -80 0 1 {name=l73 lab=STACK}
C {lab_pin.sym} 880 -50 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 920 -20 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 -50 0 1 {name=l76 lab=VSS}
T {stacked for leakage} 940 -60 0 0 0.2 0.2 {}
