* akagate top level
* wire loads are estimates for a compact floorplan of the blocks

.subckt akagate VDD VSS INP INN REF OUT EN RST

xctrl VDD VSS EN RST rdy pd hold gr pr prb ps psb akagate_ctrl
xbias VDD VSS pd hold gr REF vbp vfg rdy akagate_bias

* psb is the balance phase as well; each buffer takes its own feedback from its output
xa1 VDD VSS INP o2 REF o1 vbp vfg gr pr prb ps psb psb EN o1 akagate_fgbuf
xa2 VDD VSS INN o1 REF o2 vbp vfg gr pr prb ps psb psb EN o2 akagate_fgbuf

xnet VSS o1 o2 p n OUT REF EN akagate_rnet
xa3 VDD VSS p n OUT vbp EN akagate_diffamp

* wire loads
cw_inp INP VSS 30f
cw_inn INN VSS 30f
cw_ref REF VSS 120f
cw_out OUT VSS 40f
cw_o1 o1 VSS 60f
cw_o2 o2 VSS 60f
cw_p p VSS 10f
cw_n n VSS 10f
cw_vbp vbp VDD 80f
cw_vfg vfg VSS 80f
cw_gr gr VSS 30f
cw_pr pr VSS 40f
cw_prb prb VSS 40f
cw_ps ps VSS 40f
cw_psb psb VSS 50f
cw_pd pd VSS 20f
cw_hold hold VSS 10f
cw_rdy rdy VSS 10f
cw_en EN VSS 40f
cw_rst RST VSS 10f
.ends akagate
