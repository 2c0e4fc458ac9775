* hold the gates where the real reset left them
alter vhold1 dc = $&g1
alter vhold2 dc = $&g2
alter vhold3 dc = $&g3
alter vhold4 dc = $&g4
alter vaim1 dc = $&aim1
alter vaim2 dc = $&aim2

* the small-signal analyses start from this operating point
op
