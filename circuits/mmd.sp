.subckt mmd vdd vss ckp ckn p0 p1 p2 p3 restart park fb

x1 vdd vss ckp ckn modin1 p0 park clock2 clock_p clock_n bias mmd_cml
x2 vdd vss clock2 modin2 p1 reset vss clock3 modin1 modoutb2 mmd_tspc
* the third cell restarts with its output high, so that release lands at the start of a division
x3 vdd vss clock3 modin3 p2 vss reset clock4 modin2 modoutb3 mmd_tspc
x4 vdd vss clock4 vdd p3 reset vss last modin3 modoutb4 mmd_tspc
x5 vdd vss clock_p clock_n bias clock2 modoutb4 restart park reset fb mmd_retime

.ends mmd
