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
C {ipin.sym} 5650 100 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 480 -150 0 0 {name=p5 lab=BOOST}
C {ipin.sym} 2480 -300 0 0 {name=p9 lab=REF}
C {opin.sym} 2440 -340 0 0 {name=p6 lab=VBP}
C {opin.sym} 5370 -180 0 0 {name=p7 lab=VFG}
C {opin.sym} 6310 -150 0 0 {name=p8 lab=RDY}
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
C {sg13g2_pr/rppd.sym} 2600 -250 0 0 {name=RTOP w=0.5u l=554u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -10 0 0 {name=RBOT w=0.5u l=984u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 100 0 0 {name=MDS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -400 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -400 0 1 {name=MTB l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -400 0 0 {name=MGT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -400 0 0 {name=MGT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 100 0 0 {name=MI6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -400 0 1 {name=MI9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -150 0 1 {name=MI7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -150 0 0 {name=MI8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=MPS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -260 0 0 {name=MPASS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=MNS l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5130 100 0 0 {name=MNSB l=1u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
as=18.6p ad=18.6p ps=103.7u pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 100 0 0 {name=MGS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 100 0 0 {name=MGS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4350 20 1 0 {name=RZ w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4250 20 1 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 100 0 0 {name=MNC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5270 -100 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4580 -180 3 0 {name=RISO w=2u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 -400 0 0 {name=MTC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 5570 130 0 0 {name=CT model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5690 100 0 0 {name=MCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5830 100 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6010 -400 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6010 -60 0 0 {name=MN4A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6010 100 0 0 {name=MN4B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6190 -400 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6190 100 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -400 0 0 {name=MVE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -260 0 0 {name=MVP l=1u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.935p ad=0.935p ps=6.18u pd=6.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 0 0 0 {name=MVR l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 0 0 0 {name=MVN l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -420 0 0 {name=MVI1Q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -330 0 0 {name=MVI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -40 0 0 {name=MVI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 50 0 0 {name=MVI1M l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 -400 0 0 {name=MVI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 100 0 0 {name=MVI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7120 -400 0 0 {name=MVI3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 7120 100 0 0 {name=MVI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 100 0 0 {name=MCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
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
T {idle tail on pg, starts before vbp} 3250 -470 0 0 0.2 0.2 {}
T {divider of ref, vfg settles at 0.64 ref} 2380 -260 0 0 0.2 0.2 {}
T {lower leg, sets the ratio with rtop} 2380 0 0 0 0.2 0.2 {}
T {opens the divider in power-down} 2630 138 0 0 0.2 0.2 {}
T {boost tail} 3440 -470 0 0 0.2 0.2 {}
T {input pair} 3230 -210 0 0 0.2 0.2 {}
T {input pair} 3510 -112 0 0 0.2 0.2 {}
T {mirror} 3350 138 0 0 0.2 0.2 {}
T {mirror} 3050 138 0 0 0.2 0.2 {}
T {mirror} 3400 138 0 0 0.2 0.2 {}
T {mirror} 4170 138 0 0 0.2 0.2 {}
T {blocks the pmos mirror in power-down} 2980 -470 0 0 0.2 0.2 {}
T {mirror} 3030 -112 0 0 0.2 0.2 {}
T {mirror, output swings to vdd} 4170 -112 0 0 0.2 0.2 {}
T {blocks pass device in power-down} 4550 -470 0 0 0.2 0.2 {}
T {sources the charging current} 4550 -250 0 0 0.2 0.2 {}
T {idle sink} 4550 138 0 0 0.2 0.2 {}
T {holds the boost device off} 3730 -300 0 0 0.2 0.2 {}
T {switches the boost at the gate
so the reference sees no kick} 3950 -300 0 0 0.2 0.2 {}
T {boost sink} 5180 138 0 0 0.2 0.2 {}
T {switches the boost at the gate
so the reference sees no kick} 4700 -10 0 0 0.2 0.2 {}
T {holds the boost device off} 4950 -10 0 0 0.2 0.2 {}
T {nulling resistor} 4330 -30 0 0 0.2 0.2 {}
T {miller capacitor} 4200 -30 0 0 0.2 0.2 {}
T {pass gate clamp} 4330 138 0 0 0.2 0.2 {}
T {holds vfg at vss} 5320 -62 0 0 0.2 0.2 {}
T {isolates 260 pF of gates, damps the loop} 4550 -162 0 0 0.2 0.2 {}
T {timer current from the reference} 5600 -362 0 0 0.2 0.2 {}
T {ready delay for vfg settling at fast, 1.08 v} 5450 170 0 0 0.2 0.2 {}
T {clears timer} 5740 138 0 0 0.2 0.2 {}
T {clears timer} 5880 138 0 0 0.2 0.2 {}
T {first inverter, no latch: ramp is monotonic} 5910 -470 0 0 0.2 0.2 {}
T {stacked for leakage} 6060 -22 0 0 0.2 0.2 {}
T {stacked for leakage} 6060 138 0 0 0.2 0.2 {}
T {output inverter} 6240 -362 0 0 0.2 0.2 {}
T {output inverter} 6240 138 0 0 0.2 0.2 {}
T {supply detector off in power-down} 6550 -470 0 0 0.2 0.2 {}
T {diode density sets the trip:
about 0.64 v at ff, 85 c, 0.92 v at ss, -40 c} 6550 -300 0 0 0.2 0.2 {}
T {one mn1 unit: loads the diode
with the reference current} 6330 40 0 0 0.2 0.2 {}
T {weak holder without the reference} 6690 40 0 0 0.2 0.2 {}
T {stacked: xvd sits a diode below vdd;
wide for matching of the trip} 6860 -490 0 0 0.2 0.2 {}
T {stacked} 6860 -10 0 0 0.2 0.2 {}
T {squares the flag} 7000 -362 0 0 0.2 0.2 {}
T {squares the flag} 7170 -362 0 0 0.2 0.2 {}
T {clears timer until vdd is up} 7330 138 0 0 0.2 0.2 {}
N 200 -500 6250 -500 {}
C {lab_pin.sym} 200 -500 0 0 {name=l1 lab=VDD}
N 200 200 6250 200 {}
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
N 2480 -300 2600 -300 {}
N 2600 -300 2600 -280 {}
N 2600 -220 2600 -40 {}
N 2600 20 2600 70 {}
N 2560 100 2540 100 {}
C {lab_pin.sym} 2540 100 0 0 {name=l19 lab=PDB}
N 2600 130 2600 200 {}
N 2600 100 2620 100 {}
N 2620 100 2620 200 {}
N 2600 -40 3280 -40 {}
C {lab_wire.sym} 2760 -40 0 0 {name=l21 lab=VR}
N 3280 -40 3280 -150 {}
N 3280 -150 3300 -150 {}
N 3120 -430 3120 -500 {}
N 3120 -400 3100 -400 {}
N 3100 -400 3100 -500 {}
N 3160 -400 3180 -400 {}
C {lab_pin.sym} 3180 -400 0 1 {name=l22 lab=PD}
N 3120 -370 3120 -180 {}
N 3120 -320 4140 -320 {}
N 4140 -320 4140 -180 {}
N 3340 -430 3340 -500 {}
N 3340 -400 3360 -400 {}
N 3360 -400 3360 -500 {}
N 3300 -400 3280 -400 {}
C {lab_pin.sym} 3280 -400 0 0 {name=l23 lab=PG}
N 3520 -430 3520 -500 {}
N 3520 -400 3500 -400 {}
N 3500 -400 3500 -500 {}
N 3520 -370 3520 -180 {}
N 3560 -400 3580 -400 {}
N 3580 -400 3580 -350 {}
N 3580 -350 3940 -350 {}
C {lab_wire.sym} 3640 -350 0 0 {name=l58 lab=GTB}
N 3720 -430 3720 -500 {}
N 3720 -400 3740 -400 {}
N 3740 -400 3740 -500 {}
N 3680 -400 3660 -400 {}
C {lab_pin.sym} 3660 -400 0 0 {name=l59 lab=BOOST}
N 3720 -370 3720 -350 {}
N 3940 -430 3940 -470 {}
N 3940 -470 3900 -470 {}
C {lab_pin.sym} 3900 -470 0 0 {name=l60 lab=PG}
N 3940 -400 3960 -400 {}
N 3960 -400 3960 -500 {}
N 3900 -400 3880 -400 {}
C {lab_pin.sym} 3880 -400 0 0 {name=l61 lab=BOOSTB}
N 3940 -370 3940 -350 {}
N 3340 -370 3340 -180 {}
N 3340 -180 3460 -180 {}
N 3460 -180 3520 -180 {}
N 3340 -150 3360 -150 {}
N 3360 -150 3360 -180 {}
N 3460 -150 3440 -150 {}
N 3440 -150 3440 -180 {}
N 3120 -150 3100 -150 {}
N 3100 -150 3100 -400 {}
N 4140 -150 4160 -150 {}
N 4160 -150 4160 -500 {}
N 3160 -150 3180 -150 {}
N 3180 -150 3180 -60 {}
N 3120 -60 4080 -60 {}
N 4080 -60 4080 -150 {}
N 4080 -150 4100 -150 {}
N 3120 -120 3120 70 {}
N 3340 -120 3340 70 {}
N 3460 -120 3460 70 {}
N 4140 -120 4140 70 {}
N 3160 100 3300 100 {}
N 3230 100 3230 20 {}
N 3230 20 3340 20 {}
N 3500 100 4100 100 {}
N 4000 100 4000 20 {}
N 4000 20 3460 20 {}
N 3120 130 3120 200 {}
N 3340 130 3340 200 {}
N 3460 130 3460 200 {}
N 4140 130 4140 200 {}
N 3120 100 3100 100 {}
N 3100 100 3100 200 {}
N 3340 100 3360 100 {}
N 3360 100 3360 200 {}
N 3460 100 3440 100 {}
N 3440 100 3440 200 {}
N 4140 100 4160 100 {}
N 4160 100 4160 200 {}
N 3500 -150 3980 -150 {}
N 3980 -150 3980 -220 {}
N 3980 -220 4520 -220 {}
N 4520 -430 4520 -500 {}
N 4520 -400 4540 -400 {}
N 4540 -400 4540 -500 {}
N 4480 -400 4460 -400 {}
C {lab_pin.sym} 4460 -400 0 0 {name=l26 lab=PD}
N 4520 -370 4520 -290 {}
N 4520 -260 4540 -260 {}
N 4540 -260 4540 -400 {}
N 4520 -230 4520 70 {}
C {lab_wire.sym} 4520 -20 3 0 {name=l27 lab=VFGD}
N 4140 -60 4460 -60 {}
C {lab_wire.sym} 4200 -60 0 0 {name=l28 lab=XG2}
N 4460 -60 4460 -260 {}
N 4460 -260 4480 -260 {}
N 4140 20 4220 20 {}
N 4280 20 4320 20 {}
N 4380 20 4520 20 {}
N 4300 70 4300 50 {}
N 4300 50 4200 50 {}
N 4200 50 4200 20 {}
N 4260 100 4240 100 {}
C {lab_pin.sym} 4240 100 0 0 {name=l29 lab=PD}
N 4300 130 4300 200 {}
N 4300 100 4320 100 {}
N 4320 100 4320 200 {}
N 4480 100 4460 100 {}
C {lab_pin.sym} 4460 100 0 0 {name=l30 lab=NG}
N 4520 130 4520 200 {}
N 4520 100 4540 100 {}
N 4540 100 4540 200 {}
N 5150 -130 4520 -130 {}
N 5150 -130 5150 70 {}
N 5110 100 5080 100 {}
N 5080 100 5080 40 {}
N 5080 40 4740 40 {}
C {lab_wire.sym} 4860 40 0 0 {name=l62 lab=GSB}
N 4740 40 4740 70 {}
N 4700 100 4680 100 {}
C {lab_pin.sym} 4680 100 0 0 {name=l63 lab=BOOST}
N 4740 100 4760 100 {}
N 4760 100 4760 200 {}
N 4740 130 4740 160 {}
N 4740 160 4720 160 {}
C {lab_pin.sym} 4720 160 0 0 {name=l64 lab=NG}
N 4980 40 4980 70 {}
N 4940 100 4920 100 {}
C {lab_pin.sym} 4920 100 0 0 {name=l65 lab=BOOSTB}
N 4980 100 5000 100 {}
N 5000 100 5000 200 {}
N 4980 130 4980 200 {}
N 5150 130 5150 200 {}
N 5150 100 5170 100 {}
N 5170 100 5170 200 {}
N 4520 -180 4550 -180 {}
N 4610 -180 5370 -180 {}
N 5290 -130 5290 -180 {}
N 5250 -100 5230 -100 {}
C {lab_pin.sym} 5230 -100 0 0 {name=l33 lab=PD}
N 5290 -70 5290 200 {}
N 5290 -100 5310 -100 {}
N 5310 -100 5310 200 {}
N 5570 -430 5570 -500 {}
N 5570 -400 5590 -400 {}
N 5590 -400 5590 -500 {}
N 5530 -400 5510 -400 {}
C {lab_pin.sym} 5510 -400 0 0 {name=l34 lab=PG}
N 5570 -370 5570 100 {}
N 5570 160 5570 200 {}
N 5570 20 5850 20 {}
N 5850 20 5850 70 {}
N 5710 20 5710 70 {}
N 5650 100 5670 100 {}
N 5710 130 5710 200 {}
N 5710 100 5730 100 {}
N 5730 100 5730 200 {}
N 5810 100 5790 100 {}
C {lab_pin.sym} 5790 100 0 0 {name=l35 lab=PD}
N 5850 130 5850 200 {}
N 5850 100 5870 100 {}
N 5870 100 5870 200 {}
N 5570 -200 5970 -200 {}
C {lab_wire.sym} 5650 -200 0 0 {name=l36 lab=XTM}
N 6030 -430 6030 -500 {}
N 6030 -400 6050 -400 {}
N 6050 -400 6050 -500 {}
N 6030 -370 6030 -90 {}
N 6030 -30 6030 70 {}
N 6030 130 6030 200 {}
N 6030 -60 6050 -60 {}
N 6050 -60 6050 100 {}
N 6030 100 6050 100 {}
N 6050 100 6050 200 {}
N 5970 -400 5970 100 {}
N 5990 -400 5970 -400 {}
N 5990 -60 5970 -60 {}
N 5990 100 5970 100 {}
N 6030 -250 6150 -250 {}
C {lab_wire.sym} 6070 -250 0 0 {name=l37 lab=XN1}
N 6210 -430 6210 -500 {}
N 6210 -400 6230 -400 {}
N 6230 -400 6230 -500 {}
N 6210 130 6210 200 {}
N 6210 100 6230 100 {}
N 6230 100 6230 200 {}
N 6150 -400 6150 100 {}
N 6170 -400 6150 -400 {}
N 6170 100 6150 100 {}
N 6210 -370 6210 70 {}
N 6210 -150 6310 -150 {}
C {lab_wire.sym} 1180 -160 3 0 {name=l38 lab=XN2}
C {lab_wire.sym} 1180 -10 3 0 {name=l39 lab=XR1}
C {lab_wire.sym} 1520 -330 3 0 {name=l40 lab=XS1}
C {lab_wire.sym} 1760 -230 3 0 {name=l41 lab=XB}
C {lab_wire.sym} 1760 -120 3 0 {name=l42 lab=XW1}
C {lab_wire.sym} 1760 -40 3 0 {name=l43 lab=XW2}
C {lab_wire.sym} 1760 40 3 0 {name=l44 lab=XW3}
C {lab_wire.sym} 2200 -100 3 0 {name=l45 lab=XNV}
C {lab_wire.sym} 2600 25 3 0 {name=l46 lab=XDB}
C {lab_wire.sym} 3400 -180 0 0 {name=l48 lab=XT}
C {lab_wire.sym} 3340 -100 3 0 {name=l50 lab=XD1}
C {lab_wire.sym} 3460 -100 3 0 {name=l51 lab=XD2}
C {lab_wire.sym} 3560 -60 0 0 {name=l52 lab=XD5}
C {lab_wire.sym} 3200 -320 0 0 {name=l53 lab=XSW}
C {lab_wire.sym} 4520 -330 3 0 {name=l54 lab=XPS}
C {lab_wire.sym} 4300 20 0 0 {name=l56 lab=XCM}
C {lab_wire.sym} 6030 20 3 0 {name=l57 lab=XN4}
N 6250 -500 7400 -500 {}
N 6250 200 7400 200 {}
N 6520 -430 6520 -500 {}
N 6520 -400 6540 -400 {}
N 6540 -400 6540 -500 {}
N 6480 -400 6460 -400 {}
N 6520 -370 6520 -290 {}
N 6520 -260 6540 -260 {}
N 6540 -260 6540 -400 {}
N 6480 -260 6460 -260 {}
N 6460 -260 6460 -200 {}
N 6460 -200 6520 -200 {}
N 6520 -230 6520 -200 {}
N 6520 -200 6520 -100 {}
N 6520 -100 6520 -30 {}
N 6480 0 6460 0 {}
N 6520 30 6520 200 {}
N 6520 0 6540 0 {}
N 6540 0 6540 200 {}
N 6620 0 6600 0 {}
N 6660 -30 6660 -100 {}
N 6520 -100 6660 -100 {}
N 6660 30 6660 200 {}
N 6660 0 6680 0 {}
N 6680 0 6680 200 {}
N 6520 -200 6780 -200 {}
N 6820 -450 6820 -500 {}
N 6820 -420 6840 -420 {}
N 6840 -420 6840 -500 {}
N 6820 -390 6820 -360 {}
N 6820 -330 6840 -330 {}
N 6840 -330 6840 -420 {}
N 6820 -10 6820 20 {}
N 6820 80 6820 200 {}
N 6820 -40 6840 -40 {}
N 6840 -40 6840 50 {}
N 6820 50 6840 50 {}
N 6840 50 6840 200 {}
N 6820 -300 6820 -150 {}
N 6820 -150 6820 -70 {}
N 6820 -150 6940 -150 {}
N 6780 -420 6780 -330 {}
N 6780 -330 6780 -200 {}
N 6780 -200 6780 -40 {}
N 6780 -40 6780 50 {}
N 6980 -430 6980 -500 {}
N 6980 -400 7000 -400 {}
N 7000 -400 7000 -500 {}
N 6980 130 6980 200 {}
N 6980 100 7000 100 {}
N 7000 100 7000 200 {}
N 6940 -400 6940 -150 {}
N 6940 -150 6940 100 {}
N 6980 -370 6980 -150 {}
N 6980 -150 6980 70 {}
N 6980 -150 7100 -150 {}
N 7140 -430 7140 -500 {}
N 7140 -400 7160 -400 {}
N 7160 -400 7160 -500 {}
N 7140 130 7140 200 {}
N 7140 100 7160 100 {}
N 7160 100 7160 200 {}
N 7100 -400 7100 -150 {}
N 7100 -150 7100 100 {}
N 7140 -370 7140 -150 {}
N 7140 -150 7140 70 {}
N 7140 -150 7260 -150 {}
N 7260 -150 7260 100 {}
N 7300 70 7300 20 {}
N 7300 130 7300 200 {}
N 7300 100 7320 100 {}
N 7320 100 7320 200 {}
C {lab_pin.sym} 6460 -400 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 6460 0 0 0 {name=l67 lab=NG}
C {lab_pin.sym} 6600 0 0 0 {name=l68 lab=PDB}
C {lab_pin.sym} 7300 20 0 1 {name=l69 lab=XTM}
C {lab_wire.sym} 6520 -330 0 0 {name=l70 lab=XVS}
C {lab_wire.sym} 6600 -200 0 0 {name=l71 lab=XVD}
C {lab_wire.sym} 6880 -150 0 0 {name=l72 lab=XVA}
C {lab_wire.sym} 7040 -150 0 0 {name=l73 lab=XVB}
C {lab_wire.sym} 7200 -150 0 0 {name=l74 lab=XVL}
C {lab_wire.sym} 6820 0 3 0 {name=l75 lab=XVE}
C {lab_wire.sym} 6820 -375 3 0 {name=l76 lab=XVC}
