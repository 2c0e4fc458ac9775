v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {akagate_fgbuf} 160 -1900 0 0 0.5 0.5 {}
C {iopin.sym} 200 -1800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 200 -1760 0 0 {name=p2 lab=VSS}
C {ipin.sym} 600 -1580 0 0 {name=p3 lab=INS}
C {ipin.sym} 600 460 0 0 {name=p4 lab=OTHER}
C {ipin.sym} 200 -1720 0 0 {name=p5 lab=REF}
C {opin.sym} 2460 -330 0 0 {name=p6 lab=OUT}
C {ipin.sym} 200 -1680 0 0 {name=p7 lab=VBP}
C {ipin.sym} 200 -1640 0 0 {name=p8 lab=VFG}
C {ipin.sym} 200 -1600 0 0 {name=p9 lab=GR}
C {ipin.sym} 200 -1560 0 0 {name=p10 lab=PR}
C {ipin.sym} 200 -1520 0 0 {name=p11 lab=PRB}
C {ipin.sym} 200 -1480 0 0 {name=p12 lab=PS}
C {ipin.sym} 200 -1440 0 0 {name=p13 lab=PSB}
C {ipin.sym} 200 -1400 0 0 {name=p14 lab=BAL}
C {ipin.sym} 200 -1360 0 0 {name=p15 lab=PDB}
C {ipin.sym} 600 -380 0 0 {name=p16 lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -460 0 0 {name=MTAIL l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -300 0 1 {name=MINP l=3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MINN l=3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 0 {name=MLOADP l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 1 {name=MLOADN l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -220 1 0 {name=MBAL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -460 0 0 {name=MSRC l=1u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=11.4p ps=76u pd=71.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -60 0 0 {name=MOUT l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.54p ad=6.84p ps=56.12u pd=37.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=MFOOT l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -960 1 0 {name=MRSTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 1 0 {name=MRSTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1300 1 0 {name=MNXSREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1060 3 0 {name=MPXSREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1700 1 0 {name=MNXSSIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1460 3 0 {name=MPXSSIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 1 0 {name=MNXAREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 3 0 {name=MPXAREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 1 0 {name=MNXASIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 3 0 {name=MPXASIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 1 0 {name=MNXCREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 980 3 0 {name=MPXCREF l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 1 0 {name=MNXCSIG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 3 0 {name=MPXCSIG l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1300 -1380 1 0 {name=CS[19:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -1220 1 0 {name=CBP[9:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -180 1 0 {name=CA[11:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 660 1 0 {name=CC[7:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 100 1 0 {name=CBN[9:0] model=cap_cmim w=36.45u l=36.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -250 1 0 {name=CM[2:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2140 -250 1 0 {name=RZ w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 40 0 0 {name=RDEGP w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 40 0 0 {name=RDEGN w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tail 10 uA, ten units} 1740 -500 0 0 0.2 0.2 {}
T {low vgs cuts gate current} 1900 -330 0 0 0.2 0.2 {}
T {300 um2 for flicker} 1420 -270 0 0 0.2 0.2 {}
T {long l for flicker} 1880 -50 0 0 0.2 0.2 {}
T {wide for headroom} 1400 -90 0 0 0.2 0.2 {}
T {balance during reset} 1890 -230 0 0 0.2 0.2 {}
T {source 30 uA} 2300 -500 0 0 0.2 0.2 {}
T {balanced with load in reset} 2300 -80 0 0 0.2 0.2 {}
T {stack for power-down leakage} 2300 70 0 0 0.2 0.2 {}
T {gate follows vfg within the reset} 1100 -900 0 0 0.2 0.2 {}
T {gate follows vfg within the reset} 1100 360 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 -1750 0 0 0.2 0.2 {}
T {twice nmos width} 850 -1440 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 -1350 0 0 0.2 0.2 {}
T {twice nmos width} 850 -1040 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 -550 0 0 0.2 0.2 {}
T {twice nmos width} 850 -240 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 -150 0 0 0.2 0.2 {}
T {twice nmos width} 850 160 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 290 0 0 0.2 0.2 {}
T {twice nmos width} 850 600 0 0 0.2 0.2 {}
T {about 3k at ref, slow} 850 690 0 0 0.2 0.2 {}
T {twice nmos width} 850 1000 0 0 0.2 0.2 {}
T {cs 40p for noise, 20 units of 2p} 1250 -1440 0 0 0.2 0.2 {}
T {cb half of cs, 10 units} 1250 -1280 0 0 0.2 0.2 {}
T {ca 0.6 cs, 12 units} 1250 -240 0 0 0.2 0.2 {}
T {cb half of cs, 10 units} 1250 40 0 0 0.2 0.2 {}
T {cc 0.4 cs, 8 units} 1250 600 0 0 0.2 0.2 {}
T {miller 3p in three units} 1970 -300 0 0 0.2 0.2 {}
T {zero near output pole} 2090 -300 0 0 0.2 0.2 {}
T {10k raises load ro} 1400 30 0 0 0.2 0.2 {}
T {10k raises load ro} 1880 30 0 0 0.2 0.2 {}
N 1480 -640 2360 -640 {}
C {lab_pin.sym} 1480 -640 0 0 {name=l1 lab=VDD}
N 1480 200 2360 200 {}
C {lab_pin.sym} 1480 200 0 0 {name=l2 lab=VSS}
N 1700 -490 1700 -640 {}
N 1700 -460 1720 -460 {}
N 1720 -460 1720 -640 {}
N 1660 -460 1640 -460 {}
C {lab_pin.sym} 1640 -460 0 0 {name=l3 lab=VBP}
N 1700 -430 1700 -330 {}
N 1580 -330 1820 -330 {}
C {lab_wire.sym} 1660 -330 0 0 {name=l4 lab=CS}
N 1580 -300 1600 -300 {}
N 1600 -300 1600 -330 {}
N 1820 -300 1800 -300 {}
N 1800 -300 1800 -330 {}
N 1580 -270 1580 -90 {}
N 1820 -270 1820 -90 {}
N 1580 -60 1540 -60 {}
N 1540 -60 1540 200 {}
N 1820 -60 1860 -60 {}
N 1860 -60 1860 200 {}
N 1580 -30 1580 10 {}
C {lab_wire.sym} 1580 -10 0 0 {name=l5 lab=SRCN}
N 1820 -30 1820 10 {}
C {lab_wire.sym} 1820 -10 0 0 {name=l6 lab=SRCP}
N 1580 70 1580 200 {}
N 1820 70 1820 200 {}
N 1620 -60 1780 -60 {}
N 1700 -60 1700 -110 {}
N 1700 -110 1580 -110 {}
C {lab_wire.sym} 1650 -110 0 0 {name=l7 lab=DIODE}
N 1670 -200 1580 -200 {}
N 1730 -200 1820 -200 {}
N 1700 -240 1700 -260 {}
C {lab_pin.sym} 1700 -260 1 0 {name=l8 lab=BAL}
N 1700 -200 1700 -170 {}
C {lab_pin.sym} 1700 -170 3 0 {name=l9 lab=VSS}
N 1820 -160 2160 -160 {}
C {lab_wire.sym} 1900 -160 0 0 {name=l10 lab=X}
N 2160 -160 2160 -60 {}
N 2160 -60 2220 -60 {}
N 1940 -160 1940 -250 {}
N 1940 -250 1970 -250 {}
N 2030 -250 2110 -250 {}
C {lab_wire.sym} 2080 -250 0 0 {name=l11 lab=MIL}
N 2170 -250 2260 -250 {}
N 2260 -490 2260 -640 {}
N 2260 -460 2280 -460 {}
N 2280 -460 2280 -640 {}
N 2220 -460 2200 -460 {}
C {lab_pin.sym} 2200 -460 0 0 {name=l12 lab=VBP}
N 2260 -430 2260 -90 {}
N 2260 -330 2460 -330 {}
N 2260 -30 2260 30 {}
C {lab_wire.sym} 2260 0 0 0 {name=l13 lab=FOOT}
N 2260 -60 2280 -60 {}
N 2280 -60 2280 60 {}
N 2260 90 2260 200 {}
N 2260 60 2280 60 {}
N 2280 60 2280 200 {}
N 2220 60 2200 60 {}
C {lab_pin.sym} 2200 60 0 0 {name=l14 lab=PDB}
N 1330 -1380 1400 -1380 {}
N 1400 -1380 1400 -380 {}
N 1400 -380 1880 -380 {}
N 1880 -380 1880 -300 {}
N 1880 -300 1860 -300 {}
C {lab_wire.sym} 1500 -380 0 0 {name=l15 lab=FGP}
N 1330 -1220 1400 -1220 {}
N 1270 -1220 1240 -1220 {}
C {lab_pin.sym} 1240 -1220 0 0 {name=l16 lab=REF}
N 1330 -940 1400 -940 {}
N 1270 -940 1240 -940 {}
C {lab_pin.sym} 1240 -940 0 0 {name=l17 lab=VFG}
N 1300 -980 1300 -1000 {}
C {lab_pin.sym} 1300 -1000 1 0 {name=l18 lab=GR}
N 1300 -940 1300 -920 {}
C {lab_pin.sym} 1300 -920 3 0 {name=l19 lab=VSS}
N 1440 -300 1440 660 {}
N 1440 -300 1540 -300 {}
C {lab_wire.sym} 1480 -300 0 0 {name=l20 lab=FGN}
N 1330 -180 1440 -180 {}
N 1330 100 1440 100 {}
N 1270 100 1240 100 {}
C {lab_pin.sym} 1240 100 0 0 {name=l21 lab=REF}
N 1330 320 1440 320 {}
N 1270 320 1240 320 {}
C {lab_pin.sym} 1240 320 0 0 {name=l22 lab=VFG}
N 1300 280 1300 260 {}
C {lab_pin.sym} 1300 260 1 0 {name=l23 lab=GR}
N 1300 320 1300 340 {}
C {lab_pin.sym} 1300 340 3 0 {name=l24 lab=VSS}
N 1330 660 1440 660 {}
N 600 -1580 770 -1580 {}
N 770 -1680 770 -1480 {}
N 830 -1680 830 -1480 {}
N 800 -1680 800 -1640 {}
C {lab_pin.sym} 800 -1640 3 0 {name=l25 lab=VSS}
N 800 -1480 800 -1520 {}
C {lab_pin.sym} 800 -1520 1 0 {name=l26 lab=VDD}
N 800 -1720 800 -1740 {}
C {lab_pin.sym} 800 -1740 1 0 {name=l27 lab=PS}
N 800 -1440 800 -1420 {}
C {lab_pin.sym} 800 -1420 3 0 {name=l28 lab=PSB}
N 770 -1280 770 -1080 {}
N 770 -1180 740 -1180 {}
C {lab_pin.sym} 740 -1180 0 0 {name=l29 lab=REF}
N 830 -1280 830 -1080 {}
N 800 -1280 800 -1240 {}
C {lab_pin.sym} 800 -1240 3 0 {name=l30 lab=VSS}
N 800 -1080 800 -1120 {}
C {lab_pin.sym} 800 -1120 1 0 {name=l31 lab=VDD}
N 800 -1320 800 -1340 {}
C {lab_pin.sym} 800 -1340 1 0 {name=l32 lab=PR}
N 800 -1040 800 -1020 {}
C {lab_pin.sym} 800 -1020 3 0 {name=l33 lab=PRB}
N 830 -1480 830 -1280 {}
N 830 -1380 1270 -1380 {}
C {lab_wire.sym} 1000 -1380 0 0 {name=l34 lab=XS}
N 600 -380 770 -380 {}
N 770 -480 770 -280 {}
N 830 -480 830 -280 {}
N 800 -480 800 -440 {}
C {lab_pin.sym} 800 -440 3 0 {name=l35 lab=VSS}
N 800 -280 800 -320 {}
C {lab_pin.sym} 800 -320 1 0 {name=l36 lab=VDD}
N 800 -520 800 -540 {}
C {lab_pin.sym} 800 -540 1 0 {name=l37 lab=PS}
N 800 -240 800 -220 {}
C {lab_pin.sym} 800 -220 3 0 {name=l38 lab=PSB}
N 770 -80 770 120 {}
N 770 20 740 20 {}
C {lab_pin.sym} 740 20 0 0 {name=l39 lab=REF}
N 830 -80 830 120 {}
N 800 -80 800 -40 {}
C {lab_pin.sym} 800 -40 3 0 {name=l40 lab=VSS}
N 800 120 800 80 {}
C {lab_pin.sym} 800 80 1 0 {name=l41 lab=VDD}
N 800 -120 800 -140 {}
C {lab_pin.sym} 800 -140 1 0 {name=l42 lab=PR}
N 800 160 800 180 {}
C {lab_pin.sym} 800 180 3 0 {name=l43 lab=PRB}
N 830 -280 830 -80 {}
N 830 -180 1270 -180 {}
C {lab_wire.sym} 1000 -180 0 0 {name=l44 lab=XA}
N 600 460 770 460 {}
N 770 360 770 560 {}
N 830 360 830 560 {}
N 800 360 800 400 {}
C {lab_pin.sym} 800 400 3 0 {name=l45 lab=VSS}
N 800 560 800 520 {}
C {lab_pin.sym} 800 520 1 0 {name=l46 lab=VDD}
N 800 320 800 300 {}
C {lab_pin.sym} 800 300 1 0 {name=l47 lab=PS}
N 800 600 800 620 {}
C {lab_pin.sym} 800 620 3 0 {name=l48 lab=PSB}
N 770 760 770 960 {}
N 770 860 740 860 {}
C {lab_pin.sym} 740 860 0 0 {name=l49 lab=REF}
N 830 760 830 960 {}
N 800 760 800 800 {}
C {lab_pin.sym} 800 800 3 0 {name=l50 lab=VSS}
N 800 960 800 920 {}
C {lab_pin.sym} 800 920 1 0 {name=l51 lab=VDD}
N 800 720 800 700 {}
C {lab_pin.sym} 800 700 1 0 {name=l52 lab=PR}
N 800 1000 800 1020 {}
C {lab_pin.sym} 800 1020 3 0 {name=l53 lab=PRB}
N 830 560 830 760 {}
N 830 660 1270 660 {}
C {lab_wire.sym} 1000 660 0 0 {name=l54 lab=XC}
