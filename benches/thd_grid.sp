iserend model: THD over gain, input level and load
.include benches/parts.spice
.include cells/iserend.spice

.param rload = 800
.param again = 100
.param ipk = 60n
.param ienv = {60n*(1 + again*ipk/400n)**0.25}
.param vcset = {vc27_max + ut27/kappa*ln(again/100)}

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level={ienv}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vcset}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r={rload}
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
set specwindow=none
save v(outp) v(outn)
compose loads values 800 6000
compose gains values 0.5 1 2.4 9 11 30 83 100
compose levels values 60n 120n 278n 556n 1.33u 2.5u 5u
let load_index = 0
while load_index < length(loads)
  let load = loads[load_index]
  alterparam rload = $&load
  let gain_index = 0
  while gain_index < length(gains)
    let gain = gains[gain_index]
    alterparam again = $&gain
    let level_index = 0
    while level_index < length(levels)
      let level = levels[level_index]
      alterparam ipk = $&level
      reset
      tran 0.9765625u 4m 3.0009765625m
      let vdiff = v(outp) - v(outn)
      let swing = vecmax(vdiff) - vecmin(vdiff)
      set swing = "$&swing"
      linearize vdiff
      fft vdiff
      let magnitude = abs(vdiff)
      let harmonics = magnitude[2,10]
      let distortion = 100*sqrt(mean(harmonics*harmonics)*length(harmonics))/magnitude[1]
      echo "data thd $&load $&gain $&level $swing $&distortion"
      let level_index = level_index + 1
    end
    let gain_index = gain_index + 1
  end
  let load_index = load_index + 1
end
.endc
.end
