v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p3 lab=PD}
C {ipin.sym} -200 220 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -200 260 0 0 {name=p5 lab=BOOST}
C {opin.sym} -200 300 0 0 {name=p6 lab=VBP}
C {opin.sym} -200 340 0 0 {name=p7 lab=VFG}
C {opin.sym} -200 380 0 0 {name=p8 lab=RDY}
T {typed out by scripts/schematics/akagate_bias.py} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=PDB}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {pd inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNDI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {pd inverter} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPBI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=BOOST}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=BOOSTB}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VDD}
T {boost inverter} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNBI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=BOOSTB}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=BOOST}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VSS}
T {boost inverter} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=NG}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=VDD}
T {mirror 1 to 1} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=VDD}
T {mirror 1 to 1} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MP2S l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 70 0 1 {name=l25 lab=PG}
C {lab_pin.sym} 2580 100 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 2620 130 0 1 {name=l27 lab=XN2}
C {lab_pin.sym} 2620 100 0 1 {name=l28 lab=VDD}
T {blocks branch in power-down} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 70 0 1 {name=l29 lab=NG}
C {lab_pin.sym} 2980 100 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 3020 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=l32 lab=VSS}
T {unit nmos, weak inversion} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN2 l=1u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=7.2p ad=7.2p ps=48.6u pd=48.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 1 {name=l33 lab=XN2}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=XR1}
C {lab_pin.sym} 220 400 0 1 {name=l36 lab=VSS}
T {k times mn1} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=0.5u l=272u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l37 lab=XR1}
C {lab_pin.sym} 600 430 0 1 {name=l38 lab=VSS}
T {sets reference current} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPU1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l40 lab=PDB}
C {lab_pin.sym} 1020 430 0 1 {name=l41 lab=PG}
C {lab_pin.sym} 1020 400 0 1 {name=l42 lab=VDD}
T {pg to vdd in power-down} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 1 {name=l43 lab=NG}
C {lab_pin.sym} 1380 400 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 1420 430 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l46 lab=VSS}
T {ng clamp} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 1820 430 0 1 {name=l49 lab=XS1}
C {lab_pin.sym} 1820 400 0 1 {name=l50 lab=VDD}
T {start-up enable} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.045p ad=0.045p ps=0.9u pd=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 370 0 1 {name=l51 lab=XS1}
C {lab_pin.sym} 2180 400 0 0 {name=l52 lab=XB}
C {lab_pin.sym} 2220 430 0 1 {name=l53 lab=NG}
C {lab_pin.sym} 2220 400 0 1 {name=l54 lab=VDD}
T {weak, so it cannot latch on} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MP3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.4p ad=2.4p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2580 400 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 2620 430 0 1 {name=l57 lab=XB}
C {lab_pin.sym} 2620 400 0 1 {name=l58 lab=VDD}
T {senses reference current} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNW1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.045p ad=0.045p ps=0.9u pd=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 370 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 2980 400 0 0 {name=l60 lab=PDB}
C {lab_pin.sym} 3020 430 0 1 {name=l61 lab=XW1}
C {lab_pin.sym} 3020 400 0 1 {name=l62 lab=VSS}
T {weak pull-down, 0.3 uA} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNW2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.045p ad=0.045p ps=0.9u pd=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 670 0 1 {name=l63 lab=XW1}
C {lab_pin.sym} 180 700 0 0 {name=l64 lab=PDB}
C {lab_pin.sym} 220 730 0 1 {name=l65 lab=XW2}
C {lab_pin.sym} 220 700 0 1 {name=l66 lab=VSS}
T {weak pull-down, 0.3 uA} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNW3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.045p ad=0.045p ps=0.9u pd=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 670 0 1 {name=l67 lab=XW2}
C {lab_pin.sym} 580 700 0 0 {name=l68 lab=PDB}
C {lab_pin.sym} 620 730 0 1 {name=l69 lab=XW3}
C {lab_pin.sym} 620 700 0 1 {name=l70 lab=VSS}
T {weak pull-down, 0.3 uA} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNW4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.045p ad=0.045p ps=0.9u pd=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 670 0 1 {name=l71 lab=XW3}
C {lab_pin.sym} 980 700 0 0 {name=l72 lab=PDB}
C {lab_pin.sym} 1020 730 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l74 lab=VSS}
T {weak pull-down, 0.3 uA} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 670 0 1 {name=l75 lab=XB}
C {lab_pin.sym} 1380 700 0 0 {name=l76 lab=PD}
C {lab_pin.sym} 1420 730 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l78 lab=VSS}
T {xb clamp} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MPV l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 670 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1780 700 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 1820 730 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} 1820 700 0 1 {name=l82 lab=VDD}
T {unit devices in parallel} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MPVS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 670 0 1 {name=l83 lab=VBP}
C {lab_pin.sym} 2180 700 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 2220 730 0 1 {name=l85 lab=XNV}
C {lab_pin.sym} 2220 700 0 1 {name=l86 lab=VDD}
T {blocks branch in power-down} 2240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MNV l=1u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.7p ad=2.7p ps=18.6u pd=18.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 670 0 1 {name=l87 lab=XNV}
C {lab_pin.sym} 2580 700 0 0 {name=l88 lab=NG}
C {lab_pin.sym} 2620 730 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l90 lab=VSS}
T {sets unit current on vbp} 2640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=MPUV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 670 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2980 700 0 0 {name=l92 lab=PDB}
C {lab_pin.sym} 3020 730 0 1 {name=l93 lab=VBP}
C {lab_pin.sym} 3020 700 0 1 {name=l94 lab=VDD}
T {vbp to vdd in power-down} 3040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l96 lab=PD}
C {lab_pin.sym} 220 1030 0 1 {name=l97 lab=XRS}
C {lab_pin.sym} 220 1000 0 1 {name=l98 lab=VDD}
T {blocks replica in power-down} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MREP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 1 {name=l99 lab=XRS}
C {lab_pin.sym} 580 1000 0 0 {name=l100 lab=XRA}
C {lab_pin.sym} 620 1030 0 1 {name=l101 lab=VR}
C {lab_pin.sym} 620 1000 0 1 {name=l102 lab=XRS}
T {input pair finger at pair density} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RA w=0.5u l=1033u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l103 lab=XRS}
C {lab_pin.sym} 1000 1030 0 1 {name=l104 lab=XRA}
T {vgs multiplier} 1040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RB w=0.5u l=568u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 1 {name=l105 lab=XRA}
C {lab_pin.sym} 1400 1030 0 1 {name=l106 lab=VR}
T {vr is vdd less 1.55 vgs} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNR l=1u w=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.52p ad=2.52p ps=17.4u pd=17.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 970 0 1 {name=l107 lab=VR}
C {lab_pin.sym} 1780 1000 0 0 {name=l108 lab=NG}
C {lab_pin.sym} 1820 1030 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l110 lab=VSS}
T {replica and divider current} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MNC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 970 0 1 {name=l111 lab=VR}
C {lab_pin.sym} 2180 1000 0 0 {name=l112 lab=PD}
C {lab_pin.sym} 2220 1030 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2220 1000 0 1 {name=l114 lab=VSS}
T {vr clamp} 2240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 970 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2580 1000 0 0 {name=l116 lab=PG}
C {lab_pin.sym} 2620 1030 0 1 {name=l117 lab=XT}
C {lab_pin.sym} 2620 1000 0 1 {name=l118 lab=VDD}
T {idle tail, on pg to start before vbp} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MTB l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.8p ad=4.8p ps=32.6u pd=32.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 970 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=l120 lab=PG}
C {lab_pin.sym} 3020 1030 0 1 {name=l121 lab=XTB}
C {lab_pin.sym} 3020 1000 0 1 {name=l122 lab=VDD}
T {boost tail} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MTBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1270 0 1 {name=l123 lab=XTB}
C {lab_pin.sym} 180 1300 0 0 {name=l124 lab=BOOSTB}
C {lab_pin.sym} 220 1330 0 1 {name=l125 lab=XT}
C {lab_pin.sym} 220 1300 0 1 {name=l126 lab=VDD}
T {boost switch} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MI1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1270 0 1 {name=l127 lab=XT}
C {lab_pin.sym} 580 1300 0 0 {name=l128 lab=VR}
C {lab_pin.sym} 620 1330 0 1 {name=l129 lab=XD1}
C {lab_pin.sym} 620 1300 0 1 {name=l130 lab=XT}
T {input pair} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MI2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1270 0 1 {name=l131 lab=XT}
C {lab_pin.sym} 980 1300 0 0 {name=l132 lab=VFGD}
C {lab_pin.sym} 1020 1330 0 1 {name=l133 lab=XD2}
C {lab_pin.sym} 1020 1300 0 1 {name=l134 lab=XT}
T {input pair} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MI3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1270 0 1 {name=l135 lab=XD1}
C {lab_pin.sym} 1380 1300 0 0 {name=l136 lab=XD1}
C {lab_pin.sym} 1420 1330 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=l138 lab=VSS}
T {mirror} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MI5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1270 0 1 {name=l139 lab=XD5}
C {lab_pin.sym} 1780 1300 0 0 {name=l140 lab=XD1}
C {lab_pin.sym} 1820 1330 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l142 lab=VSS}
T {mirror} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MI4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1270 0 1 {name=l143 lab=XD2}
C {lab_pin.sym} 2180 1300 0 0 {name=l144 lab=XD2}
C {lab_pin.sym} 2220 1330 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=l146 lab=VSS}
T {mirror} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MI6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1270 0 1 {name=l147 lab=XG2}
C {lab_pin.sym} 2580 1300 0 0 {name=l148 lab=XD2}
C {lab_pin.sym} 2620 1330 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2620 1300 0 1 {name=l150 lab=VSS}
T {mirror} 2640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1300 0 0 {name=MI9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 1270 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2980 1300 0 0 {name=l152 lab=PD}
C {lab_pin.sym} 3020 1330 0 1 {name=l153 lab=XSW}
C {lab_pin.sym} 3020 1300 0 1 {name=l154 lab=VDD}
T {blocks the pmos mirror in power-down} 3040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MI7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 0 1 {name=l155 lab=XSW}
C {lab_pin.sym} 180 1600 0 0 {name=l156 lab=XD5}
C {lab_pin.sym} 220 1630 0 1 {name=l157 lab=XD5}
C {lab_pin.sym} 220 1600 0 1 {name=l158 lab=VDD}
T {mirror} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MI8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1570 0 1 {name=l159 lab=XSW}
C {lab_pin.sym} 580 1600 0 0 {name=l160 lab=XD5}
C {lab_pin.sym} 620 1630 0 1 {name=l161 lab=XG2}
C {lab_pin.sym} 620 1600 0 1 {name=l162 lab=VDD}
T {mirror, output swings to vdd} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MPS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1570 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=l164 lab=PD}
C {lab_pin.sym} 1020 1630 0 1 {name=l165 lab=XPS}
C {lab_pin.sym} 1020 1600 0 1 {name=l166 lab=VDD}
T {blocks pass device in power-down} 1040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPASS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1570 0 1 {name=l167 lab=XPS}
C {lab_pin.sym} 1380 1600 0 0 {name=l168 lab=XG2}
C {lab_pin.sym} 1420 1630 0 1 {name=l169 lab=VFGD}
C {lab_pin.sym} 1420 1600 0 1 {name=l170 lab=VDD}
T {sources the charging current} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MNS l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1570 0 1 {name=l171 lab=VFGD}
C {lab_pin.sym} 1780 1600 0 0 {name=l172 lab=NG}
C {lab_pin.sym} 1820 1630 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1820 1600 0 1 {name=l174 lab=VSS}
T {idle sink} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MNSB l=1u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
as=27p ad=27p ps=180.6u pd=180.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1570 0 1 {name=l175 lab=XSB}
C {lab_pin.sym} 2180 1600 0 0 {name=l176 lab=NG}
C {lab_pin.sym} 2220 1630 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2220 1600 0 1 {name=l178 lab=VSS}
T {boost sink} 2240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MNSBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1570 0 1 {name=l179 lab=VFGD}
C {lab_pin.sym} 2580 1600 0 0 {name=l180 lab=BOOST}
C {lab_pin.sym} 2620 1630 0 1 {name=l181 lab=XSB}
C {lab_pin.sym} 2620 1600 0 1 {name=l182 lab=VSS}
T {boost switch} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1600 0 0 {name=RZ w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1570 0 1 {name=l183 lab=VFGD}
C {lab_pin.sym} 3000 1630 0 1 {name=l184 lab=XCM}
T {nulling resistor} 3040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1870 0 1 {name=l185 lab=XCM}
C {lab_pin.sym} 200 1930 0 1 {name=l186 lab=XG2}
T {miller capacitor} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MNC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1870 0 1 {name=l187 lab=XG2}
C {lab_pin.sym} 580 1900 0 0 {name=l188 lab=PD}
C {lab_pin.sym} 620 1930 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 620 1900 0 1 {name=l190 lab=VSS}
T {pass gate clamp} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1870 0 1 {name=l191 lab=VFG}
C {lab_pin.sym} 980 1900 0 0 {name=l192 lab=PD}
C {lab_pin.sym} 1020 1930 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1020 1900 0 1 {name=l194 lab=VSS}
T {holds vfg at vss} 1040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1900 0 0 {name=RISO w=2u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1870 0 1 {name=l195 lab=VFGD}
C {lab_pin.sym} 1400 1930 0 1 {name=l196 lab=VFG}
T {isolates the 260 pF of gates, damps the loop} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MTC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1870 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1780 1900 0 0 {name=l198 lab=PG}
C {lab_pin.sym} 1820 1930 0 1 {name=l199 lab=XTM}
C {lab_pin.sym} 1820 1900 0 1 {name=l200 lab=VDD}
T {timer current from the reference} 1840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1900 0 0 {name=CT model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1870 0 1 {name=l201 lab=XTM}
C {lab_pin.sym} 2200 1930 0 1 {name=l202 lab=VSS}
T {ready delay: vfg within 2 mV over the last 0.5 us at fast} 2240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1900 0 0 {name=MCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1870 0 1 {name=l203 lab=XTM}
C {lab_pin.sym} 2580 1900 0 0 {name=l204 lab=HOLD}
C {lab_pin.sym} 2620 1930 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2620 1900 0 1 {name=l206 lab=VSS}
T {clears timer} 2640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1900 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 1870 0 1 {name=l207 lab=XTM}
C {lab_pin.sym} 2980 1900 0 0 {name=l208 lab=PD}
C {lab_pin.sym} 3020 1930 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 3020 1900 0 1 {name=l210 lab=VSS}
T {clears timer} 3040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2170 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 180 2200 0 0 {name=l212 lab=XTM}
C {lab_pin.sym} 220 2230 0 1 {name=l213 lab=XN1}
C {lab_pin.sym} 220 2200 0 1 {name=l214 lab=VDD}
T {first inverter, no latch: ramp is monotonic} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MN4A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2170 0 1 {name=l215 lab=XN1}
C {lab_pin.sym} 580 2200 0 0 {name=l216 lab=XTM}
C {lab_pin.sym} 620 2230 0 1 {name=l217 lab=XN4}
C {lab_pin.sym} 620 2200 0 1 {name=l218 lab=VSS}
T {stacked for leakage} 640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MN4B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 2170 0 1 {name=l219 lab=XN4}
C {lab_pin.sym} 980 2200 0 0 {name=l220 lab=XTM}
C {lab_pin.sym} 1020 2230 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1020 2200 0 1 {name=l222 lab=VSS}
T {stacked for leakage} 1040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 2170 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1380 2200 0 0 {name=l224 lab=XN1}
C {lab_pin.sym} 1420 2230 0 1 {name=l225 lab=RDY}
C {lab_pin.sym} 1420 2200 0 1 {name=l226 lab=VDD}
T {output inverter} 1440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2170 0 1 {name=l227 lab=RDY}
C {lab_pin.sym} 1780 2200 0 0 {name=l228 lab=XN1}
C {lab_pin.sym} 1820 2230 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1820 2200 0 1 {name=l230 lab=VSS}
T {output inverter} 1840 2240 0 0 0.2 0.2 {}
