tune ratio of one transconductor
* the bias, the tune DAC and the bank as schematics, where the configuration does not supply them
.include cells/bias.sp
.include cells/tune_dac.sp
.include cells/cap_bank.sp
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcn vcns vcp vcm vdd 0 bias
xdac code5 code4 code3 code2 code1 code0 iref vtp vtn vdd 0 tune_dac

* code pins through 1k
vcode5 d5 0 0
vcode4 d4 0 0
vcode3 d3 0 0
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0
rcode5 d5 code5 1k
rcode4 d4 code4 1k
rcode3 d3 code3 1k
rcode2 d2 code2 1k
rcode1 d1 code1 1k
rcode0 d0 code0 1k

* driving stage at vcm
ecm cmdrv 0 vcm 0 1
vsp sp cmdrv dc 0 ac 0.5
vsn sn cmdrv dc 0 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* outputs held at vcm through ammeters, with node a's capacitors and a next-stage input
ecmo cmo 0 vcm 0 1
voutp outp cmo 0
voutn outn cmo 0
xdut inp inn outp outn outp outn vcm vbp vcn vcns vcp vtp vtn vdd 0 gm_core
xload outp outn x1 x2 x1 x2 vcm vbp vcn vcns vcp vtp vtn vdd 0 gm_core
ecml x0 0 vcm 0 1
rl1 x1 x0 1meg
rl2 x2 x0 1meg
xbank outp outn 0 vdd 0 cap_bank

.control
set num_threads=1
ac lin 1 10k 10k
let gm0 = mag(i(voutp) - i(voutn)) / 2
let supply = @vdd[dc]
alter vcode5 dc = $&supply
alter vcode4 dc = $&supply
alter vcode3 dc = $&supply
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
ac lin 1 10k 10k
let gm63 = mag(i(voutp) - i(voutn)) / 2
let gm_ratio = gm63 / ac1.gm0
let gm0_us = ac1.gm0 * 1e6
let gm63_us = gm63 * 1e6
echo "gm0_us = $&gm0_us"
echo "gm63_us = $&gm63_us"
echo "gm_ratio = $&gm_ratio"
.endc
.end
