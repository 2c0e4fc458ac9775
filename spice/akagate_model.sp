* akagate top level with the amplifier as its Verilog-A model (model/akagate.va) and the
* control logic as the kit's standard-cell transistors; the model card akagate_fit comes
* from scripts/model_params.py

.subckt akagate_model_top VDD VSS INP INN REF OUT EN RST

xctrl VDD VSS EN RST rdy pd hold gr pr prb ps psb bal akagate_ctrl
namp VDD VSS INP INN REF OUT pd hold gr pr ps bal rdy akagate_fit

* wire loads of the top level
cw_inp INP VSS 30f
cw_inn INN VSS 30f
cw_ref REF VSS 120f
cw_out OUT VSS 40f
cw_gr gr VSS 30f
cw_pr pr VSS 40f
cw_prb prb VSS 40f
cw_ps ps VSS 40f
cw_psb psb VSS 50f
cw_bal bal VSS 20f
cw_pd pd VSS 20f
cw_hold hold VSS 10f
cw_rdy rdy VSS 10f
cw_en EN VSS 40f
cw_rst RST VSS 10f
.ends akagate_model_top
