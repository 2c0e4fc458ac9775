v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {akagate_diffamp} 100 -800 0 0 0.5 0.5 {}
C {iopin.sym} 100 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} 300 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} 700 -300 2 0 {name=p4 lab=INN}
C {opin.sym} 1500 -360 0 0 {name=p5 lab=OUT}
C {ipin.sym} 100 -620 0 0 {name=p6 lab=VBP}
C {ipin.sym} 100 -580 0 0 {name=p7 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -460 0 0 {name=MTAIL l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MINP l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.6u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 1 {name=MINN l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.6u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 1 {name=MLOAD l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=MDIODE l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -460 0 1 {name=MPDIODE l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -460 0 0 {name=MPOUT l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -260 0 0 {name=MGAIN l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=MGAINOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MSTAGE2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 0 0 {name=MSOURCE l=1u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=11.4p ps=76u pd=71.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -260 0 0 {name=MSINK l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.32p ad=9.12p ps=61.16u pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=MOFF l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 330 -180 3 0 {name=COUTER model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1170 -360 1 0 {name=CINNER model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {10 bias units} 530 -500 0 0 0.2 0.2 {}
T {area for flicker, 10u fingers} 220 -240 0 0 0.2 0.2 {}
T {matches minp} 640 -250 0 0 0.2 0.2 {}
T {area for flicker} 250 -22 0 0 0.2 0.2 {}
T {matches mload} 630 -22 0 0 0.2 0.2 {}
T {mirrors stage two current} 700 -530 0 0 0.2 0.2 {}
T {matches mpdiode} 1050 -422 0 0 0.2 0.2 {}
T {2 uA at mirror density} 830 -222 0 0 0.2 0.2 {}
T {blocks leakage in power-down} 830 -22 0 0 0.2 0.2 {}
T {mirror density} 1050 -22 0 0 0.2 0.2 {}
T {30 bias units} 1350 -500 0 0 0.2 0.2 {}
T {gm above the inner loop} 1350 -222 0 0 0.2 0.2 {}
T {off in power-down, short l leaks least} 1350 -22 0 0 0.2 0.2 {}
T {outer miller, about 3p, sets gbw} 200 -150 0 0 0.2 0.2 {}
T {inner miller, about 0.6p} 1100 -410 0 0 0.2 0.2 {}
N 200 -600 1460 -600 {}
C {lab_pin.sym} 200 -600 0 0 {name=l1 lab=VDD}
N 200 200 1460 200 {}
C {lab_pin.sym} 200 200 0 0 {name=l2 lab=VSS}
N 500 -490 500 -600 {}
N 500 -460 520 -460 {}
N 520 -460 520 -600 {}
N 460 -460 440 -460 {}
C {lab_pin.sym} 440 -460 0 0 {name=l3 lab=VBP}
N 500 -430 500 -330 {}
N 400 -330 600 -330 {}
C {lab_wire.sym} 460 -330 0 0 {name=l4 lab=TAIL}
N 400 -300 420 -300 {}
N 420 -300 420 -330 {}
N 600 -300 580 -300 {}
N 580 -300 580 -330 {}
N 300 -300 360 -300 {}
N 640 -300 700 -300 {}
N 400 -270 400 -90 {}
C {lab_wire.sym} 400 -230 3 0 {name=l5 lab=STAGE1}
N 600 -270 600 -90 {}
C {lab_wire.sym} 600 -230 3 0 {name=l6 lab=MIRROR}
N 440 -60 560 -60 {}
N 500 -60 500 -140 {}
N 500 -140 600 -140 {}
N 400 -30 400 200 {}
N 400 -60 380 -60 {}
N 380 -60 380 200 {}
N 600 -30 600 200 {}
N 600 -60 620 -60 {}
N 620 -60 620 200 {}
N 360 -180 400 -180 {}
N 300 -180 280 -180 {}
C {lab_pin.sym} 280 -180 0 0 {name=l7 lab=OUT}
N 800 -490 800 -600 {}
N 800 -460 780 -460 {}
N 780 -460 780 -600 {}
N 1020 -490 1020 -600 {}
N 1020 -460 1040 -460 {}
N 1040 -460 1040 -600 {}
N 840 -460 980 -460 {}
N 910 -460 910 -400 {}
N 910 -400 800 -400 {}
N 800 -430 800 -290 {}
C {lab_wire.sym} 800 -330 3 0 {name=l8 lab=PGATE}
N 800 -230 800 -90 {}
C {lab_wire.sym} 800 -120 3 0 {name=l9 lab=FOOT2}
N 800 -260 820 -260 {}
N 820 -260 820 -60 {}
N 800 -60 820 -60 {}
N 820 -60 820 200 {}
N 800 -30 800 200 {}
N 760 -60 740 -60 {}
C {lab_pin.sym} 740 -60 0 0 {name=l10 lab=PDB}
N 400 -200 740 -200 {}
N 740 -200 740 -260 {}
N 740 -260 760 -260 {}
N 600 -160 960 -160 {}
N 960 -160 960 -60 {}
N 960 -60 980 -60 {}
N 1020 -430 1020 -90 {}
C {lab_wire.sym} 1020 -160 3 0 {name=l11 lab=STAGE2}
N 1020 -30 1020 200 {}
N 1020 -60 1040 -60 {}
N 1040 -60 1040 200 {}
N 1020 -360 1140 -360 {}
N 1200 -360 1320 -360 {}
N 1020 -260 1280 -260 {}
N 1320 -490 1320 -600 {}
N 1320 -460 1340 -460 {}
N 1340 -460 1340 -600 {}
N 1280 -460 1260 -460 {}
C {lab_pin.sym} 1260 -460 0 0 {name=l12 lab=VBP}
N 1320 -430 1320 -290 {}
N 1320 -360 1500 -360 {}
N 1320 -230 1320 -90 {}
C {lab_wire.sym} 1320 -160 3 0 {name=l13 lab=FOOT}
N 1320 -260 1340 -260 {}
N 1340 -260 1340 -60 {}
N 1320 -60 1340 -60 {}
N 1340 -60 1340 200 {}
N 1320 -30 1320 200 {}
N 1280 -60 1260 -60 {}
C {lab_pin.sym} 1260 -60 0 0 {name=l14 lab=PDB}
