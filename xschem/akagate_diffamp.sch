v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematics/akagate_diffamp.py} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -500 -140 0 0 {name=p5 lab=OUT}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=VBP}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MTAIL l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=VDD}
T {10 bias units} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -300 0 0 {name=MINP l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=24p ad=24p ps=160.6u pd=160.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 -330 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -170 -300 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -130 -270 0 1 {name=l7 lab=STAGE1}
C {lab_pin.sym} -130 -300 0 1 {name=l8 lab=TAIL}
T {area for flicker, 10u fingers} -110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=MINN l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=24p ad=24p ps=160.6u pd=160.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -330 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 130 -300 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 170 -270 0 1 {name=l11 lab=MIRROR}
C {lab_pin.sym} 170 -300 0 1 {name=l12 lab=TAIL}
T {matches MINP} 190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MLOAD l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 -130 0 1 {name=l13 lab=STAGE1}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} -130 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -130 -100 0 1 {name=l16 lab=VSS}
T {area for flicker} -110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=MDIODE l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -130 0 1 {name=l17 lab=MIRROR}
C {lab_pin.sym} 130 -100 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 170 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 -100 0 1 {name=l20 lab=VSS}
T {matches MLOAD} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -450 0 0 {name=MPDIODE l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -480 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 430 -450 0 0 {name=l22 lab=PGATE}
C {lab_pin.sym} 470 -420 0 1 {name=l23 lab=PGATE}
C {lab_pin.sym} 470 -450 0 1 {name=l24 lab=VDD}
T {mirrors stage two current} 490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -450 0 0 {name=MPOUT l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 670 -480 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 630 -450 0 0 {name=l26 lab=PGATE}
C {lab_pin.sym} 670 -420 0 1 {name=l27 lab=STAGE2}
C {lab_pin.sym} 670 -450 0 1 {name=l28 lab=VDD}
T {matches MPDIODE} 690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -250 0 0 {name=MGAIN l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.4p ad=2.4p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -280 0 1 {name=l29 lab=PGATE}
C {lab_pin.sym} 430 -250 0 0 {name=l30 lab=STAGE1}
C {lab_pin.sym} 470 -220 0 1 {name=l31 lab=FOOT2}
C {lab_pin.sym} 470 -250 0 1 {name=l32 lab=VSS}
T {2 uA at mirror density} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MGAINOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -130 0 1 {name=l33 lab=FOOT2}
C {lab_pin.sym} 430 -100 0 0 {name=l34 lab=PDB}
C {lab_pin.sym} 470 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 470 -100 0 1 {name=l36 lab=VSS}
T {blocks leakage in power-down} 490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -250 0 0 {name=MSTAGE2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.4p ad=2.4p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 670 -280 0 1 {name=l37 lab=STAGE2}
C {lab_pin.sym} 630 -250 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 670 -220 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 670 -250 0 1 {name=l40 lab=VSS}
T {mirror density} 690 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -450 0 0 {name=MSOURCE l=1u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
as=18p ad=18p ps=120.6u pd=120.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -480 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 930 -450 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 970 -420 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 970 -450 0 1 {name=l44 lab=VDD}
T {30 bias units} 990 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -250 0 0 {name=MSINK l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
as=14.4p ad=14.4p ps=96.6u pd=96.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -280 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 930 -250 0 0 {name=l46 lab=STAGE2}
C {lab_pin.sym} 970 -220 0 1 {name=l47 lab=FOOT}
C {lab_pin.sym} 970 -250 0 1 {name=l48 lab=VSS}
T {gm above the inner loop} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -100 0 0 {name=MOFF l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -130 0 1 {name=l49 lab=FOOT}
C {lab_pin.sym} 930 -100 0 0 {name=l50 lab=PDB}
C {lab_pin.sym} 970 -70 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 970 -100 0 1 {name=l52 lab=VSS}
T {off in power-down, short L leaks least} 990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -550 0 0 {name=COUTER model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -580 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 300 -520 0 1 {name=l54 lab=STAGE1}
T {outer miller, about 3p, sets gbw} 320 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -550 0 0 {name=CINNER model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -580 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 800 -520 0 1 {name=l56 lab=STAGE2}
T {inner miller, about 0.6p} 820 -560 0 0 0.2 0.2 {}
