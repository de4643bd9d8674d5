gate band search: the oscillator, coil and /2 of the gate bench alone, searching the band for each end of the output range

.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp

* The gate bench's deck carries the MMD and the output gate as well, about 350 of its 420
* transistors, which the band search does not need: they hang on the /2's outputs, and the tank
* sees the /2 only through its 80 fF clock couplers. This deck runs the gate deck's MSB-first search
* on the oscillator, coil and /2 wired as there, for about a tenth of the cost a trial, and prints
* the band it finds for each end. The gate deck then sets the control voltage by its secant step on
* its own whole circuit, so the frequency it runs at does not depend on this deck.

* logic driver, a small standard-cell buffer, as in the gate deck
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}
vdivider vdd_divider vdd 0
voscillator vdd_oscillator vdd 0

.param band=0 control={vdd/2}
vctl vctrl 0 {control}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}

xoscillator vdd_oscillator 0 vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn 0 coil
xdivider vdd_divider 0 outp outn park ckp ckn qp qn div2
* start-up kick, as in the gate deck
ikick outn outp pulse(0 5m 20p 5p 5p 15p)
.ic v(ckp)=0.8 v(ckn)=1.1 v(qp)=1.1 v(qn)=0.8

vpark park_drive 0 0
xdriver_park park_drive park vdd 0 driver

.options method=trap
.control
* ends of the output range, 0 for 7.32 GHz and 1 for 7.68 GHz at the oscillator
let first_end = 0
let last_end = 2

* the gate deck's search: MSB first as the logic does, each trial reading 8 periods of the tank
* from 1.5 ns after the kick at mid-window; it prints the code the search ends on, before the
* gate deck takes the outer band of the pair
let mid = @vctl[dc]
let targets = vector(2)
let targets[0] = 7.32
let targets[1] = 7.68
let which = first_end
while which lt last_end
  let code = 0
  let weight = 32
  while weight ge 1
    let trial = code + weight
    alterparam band = $&trial
    alterparam control = $&mid
    reset
    tran 2p 2.8n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=9 td=1.5n
    let fnow = 8 / (tlast - tfirst) / 1e9
    set fnow_text = "$&fnow"
    echo "trial band $&trial at $&fnow GHz"
    destroy all
    if $fnow_text gt targets[$&which]
      let code = trial
    end
    let weight = floor(weight / 2)
  end
  echo "searched_$&which = $&code"
  let which = which + 1
end
.endc
.end
