* design value of the bias current
* A bench copy of the beta-multiplier core of akagate_bias (same kit devices and sizes,
* its series switches held on) with no start-up circuit, on its own steady supply and put
* into its running state by nodesets. The unit device rmirror carries the current that the
* bench mirror on the real VBP should carry.
vrep rvdd 0 {vsup}
xrp1 rng rpg rvdd rvdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp2 rpg rpg rvdd rvdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp2s rxn2 0 rpg rvdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 rng rng 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrn2 rxn2 rng rxr1 0 sg13_lv_nmos w=24u l=1u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xrr1 rxr1 0 0 rppd w=0.5u l=272u m=1 b=0
xrpv rvbp rvbp rvdd rvdd sg13_lv_pmos w=6u l=1u ng=3 m=1 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xrpvs rxnv 0 rvbp rvdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnv rxnv rng 0 0 sg13_lv_nmos w=9u l=1u ng=3 m=1 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xrmirror rmirror rvbp rvdd rvdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vrmirror rmirror 0 {half}
.nodeset v(rng)=0.25 v(rpg)={vsup-0.45} v(rvbp)={vsup-0.45}
