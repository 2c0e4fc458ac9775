# release: gr, then pr and prb, then ps and psb, then bal
# The reset-rising arcs close the loops here: gr waiting for pr, prb waiting for psb.
disable_loop_arc pr gr
disable_loop_arc psb prb
