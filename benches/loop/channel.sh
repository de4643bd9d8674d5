# fractional channel of the loop runs: N = 30 + 8192/65536 = 30.125, 3.765625 GHz at the output
frac=8192
int30=1
ratio=30.125
f_ref=125e6
f_out=3.765625e9
f_osc=7.53125e9

# pump current; the benches find the band and the sink trim at the corner
icp=14
