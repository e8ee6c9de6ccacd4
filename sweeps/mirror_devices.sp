one-device mirror candidates
* setup.spice comes from sweeps/mirror_devices.py: corner lines, .param vds,
* the copies xm<k> with their gate source vg<k>, ammeter va<k>, drain source
* vd<k> and noiseless 1 ohm readout r<k>, and the control variables model,
* copies and the currents current<k>
.include setup.spice
.options sparse

vgate gate 0 dc 0
vdrain drain 0 dc {vds}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate voltage of each copy at its current
dc vgate 0 1.8 0.002
foreach k $copies
  let current = current{$k}
  let id{$k} = -i(vd{$k})
  let vgs = -1
  meas dc vgs find v(gate) when id{$k} = $&current
  alter vg{$k} dc = $&vgs
end
alter vgate dc = 0

op
foreach k $copies
  set device = @m.xm{$k}.m{$model}
  let copy{$k}_id = {$device}[id]
  let copy{$k}_gm = {$device}[gm]
  let copy{$k}_gds = {$device}[gds]
  let copy{$k}_cgg = {$device}[cgg]
  let copy{$k}_cgso = {$device}[cgso]
  let copy{$k}_cgdo = {$device}[cgdo]
  let copy{$k}_cgbo = {$device}[cgbo]
  let copy{$k}_vth = {$device}[vth]
  let copy{$k}_vdsat = {$device}[vdsat]
  let copy{$k}_vgs = v(g{$k})
  let copy{$k}_vds = v(d{$k})
  print copy{$k}_id copy{$k}_gm copy{$k}_gds copy{$k}_cgg copy{$k}_cgso copy{$k}_cgdo
  print copy{$k}_cgbo copy{$k}_vth copy{$k}_vdsat copy{$k}_vgs copy{$k}_vds
end

* gate capacitance from the gate current
ac lin 1 1e6 1e6
foreach k $copies
  let copy{$k}_cin = real(-imag(i(vg{$k}))/(2*pi*1e6))
  print copy{$k}_cin
end

* drain current noise as volts on 1 ohm
foreach k $copies
  noise v(out{$k}) vg{$k} dec 20 100 1e8 1
  setplot previous
  let total = onoise_spectrum
  let flicker = onoise.m.xm{$k}.m{$model}.1overf
  let input = inoise_spectrum
  wrdata noise{$k}.dat total flicker input
end
quit
.endc
.end
