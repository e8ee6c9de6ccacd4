gm/id sweep of one mosfet
* setup.spice comes from sweeps/gmid.py: corner lines, .param width length
* polarity, the instance xm1, and the control variables model and vds_list
.include setup.spice

vgate gate 0 dc 0
vdrain drain 0 dc 0
* pmos: polarity -1 turns both magnitudes negative
egate g 0 gate 0 {polarity}
edrain d 0 drain 0 {polarity}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set device = @m.xm1.m{$model}
save {$device}[id] {$device}[gm] {$device}[gds] {$device}[vdsat] {$device}[vth]
save {$device}[cgg] {$device}[cgso] {$device}[cgdo] {$device}[cgbo]
foreach drain_voltage $vds_list
  alter vdrain dc = $drain_voltage
  dc vgate 0 1.8 0.02
  let vds = 0*{$device}[gm] + $drain_voltage
  let id = abs({$device}[id])
  let gm = {$device}[gm]
  let gds = {$device}[gds]
  let vdsat = abs({$device}[vdsat])
  let vth = abs({$device}[vth])
  * cgg is intrinsic only; add the overlaps
  let cgg = {$device}[cgg] + {$device}[cgso] + {$device}[cgdo] + {$device}[cgbo]
  wrdata gmid.dat vds id gm gds vdsat vth cgg
end
quit
.endc
.end
