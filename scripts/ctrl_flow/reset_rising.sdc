# reset rising: ps and bal, then psb, then prb and pr, then gr
# The release arcs close the loops here: prb waiting for gr, ps waiting for pr.
disable_loop_arc gr prb
disable_loop_arc pr ps
