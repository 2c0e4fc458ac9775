v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematics/akagate_fgbuf.py} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MTAIL l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {tail 10 uA, ten units} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MINP l=3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=30p ad=30p ps=200.6u pd=200.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=CS}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=FGP}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=CS}
T {low vgs cuts gate current} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MINN l=3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=30p ad=30p ps=200.6u pd=200.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=FGN}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=DIODE}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=CS}
T {300 um2 for flicker} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MLOADP l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.6p ad=9.6p ps=64.6u pd=64.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=DIODE}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=SRCP}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {long l for flicker} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MLOADN l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.6p ad=9.6p ps=64.6u pd=64.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=DIODE}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=DIODE}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=SRCN}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=VSS}
T {wide for headroom} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MBAL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=BAL}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=DIODE}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=VSS}
T {balance during reset} 2240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MSRC l=1u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
as=18p ad=18p ps=120.6u pd=120.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 250 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 220 280 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 220 250 0 1 {name=l28 lab=VDD}
T {source 30 uA} 240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MOUT l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.8p ad=10.8p ps=72.6u pd=72.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=X}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=FOOT}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=VSS}
T {balanced with load in reset} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MFOOT l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 220 0 1 {name=l33 lab=FOOT}
C {lab_pin.sym} 980 250 0 0 {name=l34 lab=PDB}
C {lab_pin.sym} 1020 280 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l36 lab=VSS}
T {stack for power-down leakage} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MRSTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 220 0 1 {name=l37 lab=FGP}
C {lab_pin.sym} 1380 250 0 0 {name=l38 lab=GR}
C {lab_pin.sym} 1420 280 0 1 {name=l39 lab=VFG}
C {lab_pin.sym} 1420 250 0 1 {name=l40 lab=VSS}
T {gate follows vfg within the reset} 1440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MRSTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 220 0 1 {name=l41 lab=FGN}
C {lab_pin.sym} 1780 250 0 0 {name=l42 lab=GR}
C {lab_pin.sym} 1820 280 0 1 {name=l43 lab=VFG}
C {lab_pin.sym} 1820 250 0 1 {name=l44 lab=VSS}
T {gate follows vfg within the reset} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MNXSREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 220 0 1 {name=l45 lab=XS}
C {lab_pin.sym} 2180 250 0 0 {name=l46 lab=PR}
C {lab_pin.sym} 2220 280 0 1 {name=l47 lab=REF}
C {lab_pin.sym} 2220 250 0 1 {name=l48 lab=VSS}
T {about 3k at ref, slow} 2240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPXSREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=REF}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=PRB}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=XS}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=VDD}
T {twice nmos width} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNXSSIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=XS}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=PS}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=INS}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {about 3k at ref, slow} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPXSSIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=INS}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=PSB}
C {lab_pin.sym} 1020 530 0 1 {name=l59 lab=XS}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=VDD}
T {twice nmos width} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNXAREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=XA}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=PR}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=REF}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=VSS}
T {about 3k at ref, slow} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPXAREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=REF}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=PRB}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=XA}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=VDD}
T {twice nmos width} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MNXASIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 470 0 1 {name=l69 lab=XA}
C {lab_pin.sym} 2180 500 0 0 {name=l70 lab=PS}
C {lab_pin.sym} 2220 530 0 1 {name=l71 lab=FB}
C {lab_pin.sym} 2220 500 0 1 {name=l72 lab=VSS}
T {about 3k at ref, slow} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MPXASIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 720 0 1 {name=l73 lab=FB}
C {lab_pin.sym} 180 750 0 0 {name=l74 lab=PSB}
C {lab_pin.sym} 220 780 0 1 {name=l75 lab=XA}
C {lab_pin.sym} 220 750 0 1 {name=l76 lab=VDD}
T {twice nmos width} 240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNXCREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=XC}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=PR}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=REF}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=VSS}
T {about 3k at ref, slow} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPXCREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 720 0 1 {name=l81 lab=REF}
C {lab_pin.sym} 980 750 0 0 {name=l82 lab=PRB}
C {lab_pin.sym} 1020 780 0 1 {name=l83 lab=XC}
C {lab_pin.sym} 1020 750 0 1 {name=l84 lab=VDD}
T {twice nmos width} 1040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MNXCSIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=6p ad=6p ps=40.6u pd=40.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 720 0 1 {name=l85 lab=XC}
C {lab_pin.sym} 1380 750 0 0 {name=l86 lab=PS}
C {lab_pin.sym} 1420 780 0 1 {name=l87 lab=OTHER}
C {lab_pin.sym} 1420 750 0 1 {name=l88 lab=VSS}
T {about 3k at ref, slow} 1440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=MPXCSIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=80.6u pd=80.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 720 0 1 {name=l89 lab=OTHER}
C {lab_pin.sym} 1780 750 0 0 {name=l90 lab=PSB}
C {lab_pin.sym} 1820 780 0 1 {name=l91 lab=XC}
C {lab_pin.sym} 1820 750 0 1 {name=l92 lab=VDD}
T {twice nmos width} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CS[19:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 1 {name=l93 lab=FGP}
C {lab_pin.sym} 200 1130 0 1 {name=l94 lab=XS}
T {cs 40p for noise} 220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=CBP[9:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l95 lab=FGP}
C {lab_pin.sym} 500 1130 0 1 {name=l96 lab=REF}
T {cb half of cs} 520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=CA[11:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l97 lab=FGN}
C {lab_pin.sym} 800 1130 0 1 {name=l98 lab=XA}
T {ca 0.6 cs} 820 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1100 0 0 {name=CC[7:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l99 lab=FGN}
C {lab_pin.sym} 1100 1130 0 1 {name=l100 lab=XC}
T {cc 0.4 cs} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CBN[9:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 1 {name=l101 lab=FGN}
C {lab_pin.sym} 1400 1130 0 1 {name=l102 lab=REF}
T {cb half of cs} 1420 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=CM[2:0] model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l103 lab=MIL}
C {lab_pin.sym} 1700 1130 0 1 {name=l104 lab=X}
T {miller 4.9p} 1720 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=RZ w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 2000 1130 0 1 {name=l106 lab=MIL}
T {zero near output pole} 2020 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1100 0 0 {name=RDEGP w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1070 0 1 {name=l107 lab=SRCP}
C {lab_pin.sym} 2300 1130 0 1 {name=l108 lab=VSS}
T {10k raises load ro} 2320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1100 0 0 {name=RDEGN w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1070 0 1 {name=l109 lab=SRCN}
C {lab_pin.sym} 2600 1130 0 1 {name=l110 lab=VSS}
T {10k raises load ro} 2620 1140 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=INS}
C {ipin.sym} 0 120 0 0 {name=p4 lab=OTHER}
C {ipin.sym} 0 160 0 0 {name=p5 lab=REF}
C {opin.sym} 0 200 0 0 {name=p6 lab=OUT}
C {ipin.sym} 0 240 0 0 {name=p7 lab=VBP}
C {ipin.sym} 0 280 0 0 {name=p8 lab=VFG}
C {ipin.sym} 0 320 0 0 {name=p9 lab=GR}
C {ipin.sym} 0 360 0 0 {name=p10 lab=PR}
C {ipin.sym} 0 400 0 0 {name=p11 lab=PRB}
C {ipin.sym} 0 440 0 0 {name=p12 lab=PS}
C {ipin.sym} 0 480 0 0 {name=p13 lab=PSB}
C {ipin.sym} 0 520 0 0 {name=p14 lab=BAL}
C {ipin.sym} 0 560 0 0 {name=p15 lab=PDB}
C {ipin.sym} 0 600 0 0 {name=p16 lab=FB}
