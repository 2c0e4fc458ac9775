v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {akagate_bias} 100 -800 0 0 0.5 0.5 {}
C {iopin.sym} 100 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} 200 -150 0 0 {name=p3 lab=PD}
C {ipin.sym} 4800 100 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 480 -150 0 0 {name=p5 lab=BOOST}
C {opin.sym} 2440 -340 0 0 {name=p6 lab=VBP}
C {opin.sym} 4520 -180 0 0 {name=p7 lab=VFG}
C {opin.sym} 5460 -150 0 0 {name=p8 lab=RDY}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNDI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPBI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNBI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 1 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -400 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -260 0 0 {name=MP2S l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 1 {name=MN1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -60 0 0 {name=MN2 l=1u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1180 40 0 0 {name=R1 w=0.5u l=272u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 0 0 {name=MPU1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=MNC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -400 0 1 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -260 0 1 {name=MS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -400 0 0 {name=MP3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -160 0 0 {name=MNW1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -80 0 0 {name=MNW2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MNW3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 80 0 0 {name=MNW4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -60 0 1 {name=MNC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -400 0 0 {name=MPV l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.44p ad=1.44p ps=9.44u pd=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -260 0 0 {name=MPVS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 100 0 0 {name=MNV l=1u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.16p ad=2.16p ps=13.44u pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -400 0 0 {name=MPUV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -400 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -200 0 0 {name=MREP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2600 -300 0 0 {name=RA w=0.5u l=1033u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -140 0 0 {name=RB w=0.5u l=568u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 100 0 0 {name=MNR l=1u w=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.856p ad=2.856p ps=17.48u pd=17.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 100 0 1 {name=MNC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -400 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -400 0 0 {name=MTB l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -280 0 0 {name=MTBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -150 0 0 {name=MI1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -150 0 1 {name=MI2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 100 0 0 {name=MI3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 100 0 1 {name=MI5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 100 0 1 {name=MI4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 100 0 0 {name=MI6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -400 0 1 {name=MI9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -150 0 1 {name=MI7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -150 0 0 {name=MI8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -400 0 0 {name=MPS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -260 0 0 {name=MPASS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=MNS l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 100 0 0 {name=MNSB l=1u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
as=18.6p ad=18.6p ps=103.7u pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -60 0 0 {name=MNSBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3950 20 1 0 {name=RZ w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3850 20 1 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 100 0 0 {name=MNC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -100 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4180 -180 3 0 {name=RISO w=2u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -400 0 0 {name=MTC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 4720 130 0 0 {name=CT model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 100 0 0 {name=MCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 100 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5160 -400 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 -60 0 0 {name=MN4A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 100 0 0 {name=MN4B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 -400 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 100 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pd inverter} 330 -362 0 0 0.2 0.2 {}
T {pd inverter} 330 138 0 0 0.2 0.2 {}
T {boost inverter} 630 -362 0 0 0.2 0.2 {}
T {boost inverter} 630 138 0 0 0.2 0.2 {}
T {mirror 1 to 1} 850 -362 0 0 0.2 0.2 {}
T {mirror 1 to 1} 1190 -362 0 0 0.2 0.2 {}
T {blocks branch in power-down} 1190 -222 0 0 0.2 0.2 {}
T {unit nmos, weak inversion} 800 -22 0 0 0.2 0.2 {}
T {k times mn1} 1210 -22 0 0 0.2 0.2 {}
T {sets reference current} 1010 60 0 0 0.2 0.2 {}
T {pg to vdd in power-down} 1350 -470 0 0 0.2 0.2 {}
T {ng clamp} 870 138 0 0 0.2 0.2 {}
T {start-up enable} 1540 -362 0 0 0.2 0.2 {}
T {weak, so it cannot latch on} 1540 -222 0 0 0.2 0.2 {}
T {senses reference current} 1790 -362 0 0 0.2 0.2 {}
T {weak pull-down, 0.3 uA} 1860 -170 0 0 0.2 0.2 {}
T {weak pull-down, 0.3 uA} 1860 -90 0 0 0.2 0.2 {}
T {weak pull-down, 0.3 uA} 1860 -10 0 0 0.2 0.2 {}
T {weak pull-down, 0.3 uA} 1860 70 0 0 0.2 0.2 {}
T {xb clamp} 1970 -22 0 0 0.2 0.2 {}
T {unit devices in parallel} 2110 -470 0 0 0.2 0.2 {}
T {blocks branch in power-down} 2230 -222 0 0 0.2 0.2 {}
T {sets unit current on vbp} 2230 138 0 0 0.2 0.2 {}
T {vbp to vdd in power-down} 2390 -410 0 0 0.2 0.2 {}
T {blocks replica in power-down} 2730 -362 0 0 0.2 0.2 {}
T {input pair finger at pair density} 2730 -162 0 0 0.2 0.2 {}
T {vgs multiplier} 2480 -310 0 0 0.2 0.2 {}
T {vr is vdd less 1.55 vgs} 2440 -150 0 0 0.2 0.2 {}
T {replica and divider current} 2730 138 0 0 0.2 0.2 {}
T {vr clamp} 2890 138 0 0 0.2 0.2 {}
T {idle tail on pg, starts before vbp} 3250 -470 0 0 0.2 0.2 {}
T {boost tail} 3560 -470 0 0 0.2 0.2 {}
T {boost switch} 3550 -242 0 0 0.2 0.2 {}
T {input pair} 3230 -210 0 0 0.2 0.2 {}
T {input pair} 3510 -112 0 0 0.2 0.2 {}
T {mirror} 3350 138 0 0 0.2 0.2 {}
T {mirror} 3050 138 0 0 0.2 0.2 {}
T {mirror} 3400 138 0 0 0.2 0.2 {}
T {mirror} 3770 138 0 0 0.2 0.2 {}
T {blocks the pmos mirror in power-down} 2980 -470 0 0 0.2 0.2 {}
T {mirror} 3030 -112 0 0 0.2 0.2 {}
T {mirror, output swings to vdd} 3770 -112 0 0 0.2 0.2 {}
T {blocks pass device in power-down} 4150 -470 0 0 0.2 0.2 {}
T {sources the charging current} 4150 -250 0 0 0.2 0.2 {}
T {idle sink} 4150 138 0 0 0.2 0.2 {}
T {boost sink} 4330 138 0 0 0.2 0.2 {}
T {boost switch} 4330 -22 0 0 0.2 0.2 {}
T {nulling resistor} 3930 -30 0 0 0.2 0.2 {}
T {miller capacitor} 3800 -30 0 0 0.2 0.2 {}
T {pass gate clamp} 3930 138 0 0 0.2 0.2 {}
T {holds vfg at vss} 4470 -62 0 0 0.2 0.2 {}
T {isolates 260 pF of gates, damps the loop} 4150 -162 0 0 0.2 0.2 {}
T {timer current from the reference} 4750 -362 0 0 0.2 0.2 {}
T {ready delay for vfg settling at fast} 4600 170 0 0 0.2 0.2 {}
T {clears timer} 4890 138 0 0 0.2 0.2 {}
T {clears timer} 5030 138 0 0 0.2 0.2 {}
T {first inverter, no latch: ramp is monotonic} 5060 -470 0 0 0.2 0.2 {}
T {stacked for leakage} 5210 -22 0 0 0.2 0.2 {}
T {stacked for leakage} 5210 138 0 0 0.2 0.2 {}
T {output inverter} 5390 -362 0 0 0.2 0.2 {}
T {output inverter} 5390 138 0 0 0.2 0.2 {}
N 200 -500 5400 -500 {}
C {lab_pin.sym} 200 -500 0 0 {name=l1 lab=VDD}
N 200 200 5400 200 {}
C {lab_pin.sym} 200 200 0 0 {name=l2 lab=VSS}
N 320 -430 320 -500 {}
N 320 -400 340 -400 {}
N 340 -400 340 -500 {}
N 320 130 320 200 {}
N 320 100 340 100 {}
N 340 100 340 200 {}
N 320 -370 320 70 {}
N 280 -400 260 -400 {}
N 260 -400 260 100 {}
N 260 100 280 100 {}
N 200 -150 260 -150 {}
N 320 -250 360 -250 {}
C {lab_pin.sym} 360 -250 0 1 {name=l3 lab=PDB}
N 620 -430 620 -500 {}
N 620 -400 640 -400 {}
N 640 -400 640 -500 {}
N 620 130 620 200 {}
N 620 100 640 100 {}
N 640 100 640 200 {}
N 620 -370 620 70 {}
N 580 -400 560 -400 {}
N 560 -400 560 100 {}
N 560 100 580 100 {}
N 480 -150 560 -150 {}
N 620 -250 660 -250 {}
C {lab_pin.sym} 660 -250 0 1 {name=l4 lab=BOOSTB}
N 980 -430 980 -500 {}
N 980 -400 960 -400 {}
N 960 -400 960 -500 {}
N 1180 -430 1180 -500 {}
N 1180 -400 1200 -400 {}
N 1200 -400 1200 -500 {}
N 1020 -400 1140 -400 {}
C {lab_wire.sym} 1110 -400 0 0 {name=l5 lab=PG}
N 1080 -400 1080 -340 {}
N 1080 -340 1180 -340 {}
N 1180 -370 1180 -290 {}
N 1180 -260 1200 -260 {}
N 1200 -260 1200 -400 {}
N 1140 -260 1120 -260 {}
C {lab_pin.sym} 1120 -260 0 0 {name=l6 lab=PD}
N 980 -370 980 -90 {}
C {lab_wire.sym} 980 -250 3 0 {name=l7 lab=NG}
N 1020 -60 1140 -60 {}
N 1080 -60 1080 -120 {}
N 1080 -120 980 -120 {}
N 1180 -230 1180 -90 {}
N 980 -30 980 200 {}
N 980 -60 960 -60 {}
N 960 -60 960 200 {}
N 1180 -60 1200 -60 {}
N 1200 -60 1200 200 {}
N 1180 -30 1180 10 {}
N 1180 70 1180 200 {}
N 1340 -430 1340 -500 {}
N 1340 -400 1360 -400 {}
N 1360 -400 1360 -500 {}
N 1300 -400 1280 -400 {}
C {lab_pin.sym} 1280 -400 0 0 {name=l8 lab=PDB}
N 1340 -370 1340 -340 {}
N 1340 -340 1180 -340 {}
N 820 100 800 100 {}
C {lab_pin.sym} 800 100 0 0 {name=l9 lab=PD}
N 860 130 860 200 {}
N 860 100 880 100 {}
N 880 100 880 200 {}
N 860 70 860 -150 {}
N 860 -150 980 -150 {}
N 1520 -430 1520 -500 {}
N 1520 -400 1500 -400 {}
N 1500 -400 1500 -500 {}
N 1560 -400 1580 -400 {}
C {lab_pin.sym} 1580 -400 0 1 {name=l10 lab=PD}
N 1520 -370 1520 -290 {}
N 1520 -260 1500 -260 {}
N 1500 -260 1500 -400 {}
N 1520 -230 1520 -200 {}
C {lab_pin.sym} 1520 -200 3 0 {name=l11 lab=NG}
N 1560 -260 1760 -260 {}
N 1760 -430 1760 -500 {}
N 1760 -400 1780 -400 {}
N 1780 -400 1780 -500 {}
N 1720 -400 1700 -400 {}
C {lab_pin.sym} 1700 -400 0 0 {name=l12 lab=PG}
N 1760 -370 1760 -190 {}
N 1760 -130 1760 -110 {}
N 1760 -50 1760 -30 {}
N 1760 30 1760 50 {}
N 1760 110 1760 200 {}
N 1720 -160 1700 -160 {}
N 1720 -80 1700 -80 {}
N 1720 0 1700 0 {}
N 1720 80 1700 80 {}
N 1700 -160 1700 80 {}
C {lab_pin.sym} 1700 -160 1 0 {name=l13 lab=PDB}
N 1760 -160 1780 -160 {}
N 1760 -80 1780 -80 {}
N 1760 0 1780 0 {}
N 1760 80 1780 80 {}
N 1780 -160 1780 200 {}
N 2080 -30 2080 200 {}
N 2080 -60 2060 -60 {}
N 2060 -60 2060 200 {}
N 2120 -60 2140 -60 {}
C {lab_pin.sym} 2140 -60 0 1 {name=l14 lab=PD}
N 2080 -90 2080 -290 {}
N 2080 -290 1760 -290 {}
N 2200 -430 2200 -500 {}
N 2200 -400 2220 -400 {}
N 2220 -400 2220 -500 {}
N 2160 -400 2140 -400 {}
N 2140 -400 2140 -340 {}
N 2140 -340 2200 -340 {}
N 2200 -370 2200 -290 {}
N 2200 -260 2220 -260 {}
N 2220 -260 2220 -400 {}
N 2160 -260 2140 -260 {}
C {lab_pin.sym} 2140 -260 0 0 {name=l15 lab=PD}
N 2200 -230 2200 70 {}
N 2160 100 2140 100 {}
C {lab_pin.sym} 2140 100 0 0 {name=l16 lab=NG}
N 2200 130 2200 200 {}
N 2200 100 2220 100 {}
N 2220 100 2220 200 {}
N 2360 -430 2360 -500 {}
N 2360 -400 2380 -400 {}
N 2380 -400 2380 -500 {}
N 2320 -400 2300 -400 {}
C {lab_pin.sym} 2300 -400 0 0 {name=l17 lab=PDB}
N 2360 -370 2360 -340 {}
N 2200 -340 2440 -340 {}
N 2700 -430 2700 -500 {}
N 2700 -400 2720 -400 {}
N 2720 -400 2720 -500 {}
N 2660 -400 2640 -400 {}
C {lab_pin.sym} 2640 -400 0 0 {name=l18 lab=PD}
N 2700 -370 2700 -230 {}
N 2700 -200 2720 -200 {}
N 2720 -200 2720 -300 {}
N 2720 -300 2700 -300 {}
N 2600 -330 2600 -350 {}
N 2600 -350 2700 -350 {}
N 2600 -270 2600 -170 {}
N 2660 -200 2600 -200 {}
N 2600 -110 2600 -80 {}
N 2600 -80 2700 -80 {}
N 2700 -170 2700 70 {}
N 2660 100 2640 100 {}
C {lab_pin.sym} 2640 100 0 0 {name=l19 lab=NG}
N 2700 130 2700 200 {}
N 2700 100 2720 100 {}
N 2720 100 2720 200 {}
N 2820 130 2820 200 {}
N 2820 100 2800 100 {}
N 2800 100 2800 200 {}
N 2860 100 2880 100 {}
C {lab_pin.sym} 2880 100 0 1 {name=l20 lab=PD}
N 2820 70 2820 0 {}
N 2820 0 2700 0 {}
N 2700 -40 3280 -40 {}
C {lab_wire.sym} 2760 -40 0 0 {name=l21 lab=VR}
N 3280 -40 3280 -150 {}
N 3280 -150 3300 -150 {}
N 3120 -430 3120 -500 {}
N 3120 -400 3100 -400 {}
N 3100 -400 3100 -500 {}
N 3160 -400 3180 -400 {}
C {lab_pin.sym} 3180 -400 0 1 {name=l22 lab=PD}
N 3120 -370 3120 -180 {}
N 3120 -340 3740 -340 {}
N 3740 -340 3740 -180 {}
N 3340 -430 3340 -500 {}
N 3340 -400 3360 -400 {}
N 3360 -400 3360 -500 {}
N 3300 -400 3280 -400 {}
C {lab_pin.sym} 3280 -400 0 0 {name=l23 lab=PG}
N 3520 -430 3520 -500 {}
N 3520 -400 3540 -400 {}
N 3540 -400 3540 -500 {}
N 3480 -400 3460 -400 {}
C {lab_pin.sym} 3460 -400 0 0 {name=l24 lab=PG}
N 3520 -370 3520 -310 {}
N 3520 -280 3540 -280 {}
N 3540 -280 3540 -400 {}
N 3480 -280 3460 -280 {}
C {lab_pin.sym} 3460 -280 0 0 {name=l25 lab=BOOSTB}
N 3340 -370 3340 -180 {}
N 3340 -180 3460 -180 {}
N 3460 -180 3520 -180 {}
N 3520 -250 3520 -180 {}
N 3340 -150 3360 -150 {}
N 3360 -150 3360 -180 {}
N 3460 -150 3440 -150 {}
N 3440 -150 3440 -180 {}
N 3120 -150 3100 -150 {}
N 3100 -150 3100 -400 {}
N 3740 -150 3760 -150 {}
N 3760 -150 3760 -500 {}
N 3160 -150 3180 -150 {}
N 3180 -150 3180 -60 {}
N 3120 -60 3680 -60 {}
N 3680 -60 3680 -150 {}
N 3680 -150 3700 -150 {}
N 3120 -120 3120 70 {}
N 3340 -120 3340 70 {}
N 3460 -120 3460 70 {}
N 3740 -120 3740 70 {}
N 3160 100 3300 100 {}
N 3230 100 3230 20 {}
N 3230 20 3340 20 {}
N 3500 100 3700 100 {}
N 3600 100 3600 20 {}
N 3600 20 3460 20 {}
N 3120 130 3120 200 {}
N 3340 130 3340 200 {}
N 3460 130 3460 200 {}
N 3740 130 3740 200 {}
N 3120 100 3100 100 {}
N 3100 100 3100 200 {}
N 3340 100 3360 100 {}
N 3360 100 3360 200 {}
N 3460 100 3440 100 {}
N 3440 100 3440 200 {}
N 3740 100 3760 100 {}
N 3760 100 3760 200 {}
N 3500 -150 3580 -150 {}
N 3580 -150 3580 -220 {}
N 3580 -220 4120 -220 {}
N 4120 -430 4120 -500 {}
N 4120 -400 4140 -400 {}
N 4140 -400 4140 -500 {}
N 4080 -400 4060 -400 {}
C {lab_pin.sym} 4060 -400 0 0 {name=l26 lab=PD}
N 4120 -370 4120 -290 {}
N 4120 -260 4140 -260 {}
N 4140 -260 4140 -400 {}
N 4120 -230 4120 70 {}
C {lab_wire.sym} 4120 -20 3 0 {name=l27 lab=VFGD}
N 3740 -60 4060 -60 {}
C {lab_wire.sym} 3800 -60 0 0 {name=l28 lab=XG2}
N 4060 -60 4060 -260 {}
N 4060 -260 4080 -260 {}
N 3740 20 3820 20 {}
N 3880 20 3920 20 {}
N 3980 20 4120 20 {}
N 3900 70 3900 50 {}
N 3900 50 3800 50 {}
N 3800 50 3800 20 {}
N 3860 100 3840 100 {}
C {lab_pin.sym} 3840 100 0 0 {name=l29 lab=PD}
N 3900 130 3900 200 {}
N 3900 100 3920 100 {}
N 3920 100 3920 200 {}
N 4080 100 4060 100 {}
C {lab_pin.sym} 4060 100 0 0 {name=l30 lab=NG}
N 4120 130 4120 200 {}
N 4120 100 4140 100 {}
N 4140 100 4140 200 {}
N 4260 -60 4240 -60 {}
C {lab_pin.sym} 4240 -60 0 0 {name=l31 lab=BOOST}
N 4300 -90 4300 -130 {}
N 4300 -130 4120 -130 {}
N 4300 -30 4300 70 {}
N 4300 -60 4320 -60 {}
N 4320 -60 4320 100 {}
N 4260 100 4240 100 {}
C {lab_pin.sym} 4240 100 0 0 {name=l32 lab=NG}
N 4300 130 4300 200 {}
N 4300 100 4320 100 {}
N 4320 100 4320 200 {}
N 4120 -180 4150 -180 {}
N 4210 -180 4520 -180 {}
N 4440 -130 4440 -180 {}
N 4400 -100 4380 -100 {}
C {lab_pin.sym} 4380 -100 0 0 {name=l33 lab=PD}
N 4440 -70 4440 200 {}
N 4440 -100 4460 -100 {}
N 4460 -100 4460 200 {}
N 4720 -430 4720 -500 {}
N 4720 -400 4740 -400 {}
N 4740 -400 4740 -500 {}
N 4680 -400 4660 -400 {}
C {lab_pin.sym} 4660 -400 0 0 {name=l34 lab=PG}
N 4720 -370 4720 100 {}
N 4720 160 4720 200 {}
N 4720 20 5000 20 {}
N 5000 20 5000 70 {}
N 4860 20 4860 70 {}
N 4800 100 4820 100 {}
N 4860 130 4860 200 {}
N 4860 100 4880 100 {}
N 4880 100 4880 200 {}
N 4960 100 4940 100 {}
C {lab_pin.sym} 4940 100 0 0 {name=l35 lab=PD}
N 5000 130 5000 200 {}
N 5000 100 5020 100 {}
N 5020 100 5020 200 {}
N 4720 -200 5120 -200 {}
C {lab_wire.sym} 4800 -200 0 0 {name=l36 lab=XTM}
N 5180 -430 5180 -500 {}
N 5180 -400 5200 -400 {}
N 5200 -400 5200 -500 {}
N 5180 -370 5180 -90 {}
N 5180 -30 5180 70 {}
N 5180 130 5180 200 {}
N 5180 -60 5200 -60 {}
N 5200 -60 5200 100 {}
N 5180 100 5200 100 {}
N 5200 100 5200 200 {}
N 5120 -400 5120 100 {}
N 5140 -400 5120 -400 {}
N 5140 -60 5120 -60 {}
N 5140 100 5120 100 {}
N 5180 -250 5300 -250 {}
C {lab_wire.sym} 5220 -250 0 0 {name=l37 lab=XN1}
N 5360 -430 5360 -500 {}
N 5360 -400 5380 -400 {}
N 5380 -400 5380 -500 {}
N 5360 130 5360 200 {}
N 5360 100 5380 100 {}
N 5380 100 5380 200 {}
N 5300 -400 5300 100 {}
N 5320 -400 5300 -400 {}
N 5320 100 5300 100 {}
N 5360 -370 5360 70 {}
N 5360 -150 5460 -150 {}
C {lab_wire.sym} 1180 -160 3 0 {name=l38 lab=XN2}
C {lab_wire.sym} 1180 -10 3 0 {name=l39 lab=XR1}
C {lab_wire.sym} 1520 -330 3 0 {name=l40 lab=XS1}
C {lab_wire.sym} 1760 -230 3 0 {name=l41 lab=XB}
C {lab_wire.sym} 1760 -120 3 0 {name=l42 lab=XW1}
C {lab_wire.sym} 1760 -40 3 0 {name=l43 lab=XW2}
C {lab_wire.sym} 1760 40 3 0 {name=l44 lab=XW3}
C {lab_wire.sym} 2200 -100 3 0 {name=l45 lab=XNV}
C {lab_wire.sym} 2700 -260 3 0 {name=l46 lab=XRS}
C {lab_wire.sym} 2600 -240 3 0 {name=l47 lab=XRA}
C {lab_wire.sym} 3400 -180 0 0 {name=l48 lab=XT}
C {lab_wire.sym} 3520 -320 3 0 {name=l49 lab=XTB}
C {lab_wire.sym} 3340 -100 3 0 {name=l50 lab=XD1}
C {lab_wire.sym} 3460 -100 3 0 {name=l51 lab=XD2}
C {lab_wire.sym} 3560 -60 0 0 {name=l52 lab=XD5}
C {lab_wire.sym} 3200 -340 0 0 {name=l53 lab=XSW}
C {lab_wire.sym} 4120 -330 3 0 {name=l54 lab=XPS}
C {lab_wire.sym} 4300 20 3 0 {name=l55 lab=XSB}
C {lab_wire.sym} 3900 20 0 0 {name=l56 lab=XCM}
C {lab_wire.sym} 5180 20 3 0 {name=l57 lab=XN4}
