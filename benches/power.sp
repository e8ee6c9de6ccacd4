supply power, high range, code 63
.include cells/sabrel.sp
.include cells/tune_master.sp
vdd vdd 0 {vdd}
iref vdd iref 10u

* range high, every code bit high, through 1k
erange rangedrv 0 vdd 0 1
rrange rangedrv range 1k
ecode codedrv 0 vdd 0 1
rcode5 codedrv code5 1k
rcode4 codedrv code4 1k
rcode3 codedrv code3 1k
rcode2 codedrv code2 1k
rcode1 codedrv code1 1k
rcode0 codedrv code0 1k

* driving stage with a full-scale 1 mhz tone
ecm cmdrv 0 vcm 0 1
vsp sp cmdrv sin(0 75m 1meg)
vsn sn cmdrv sin(0 -75m 1meg)
rsp sp vinp 1k
rsn sn vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
* manual mode: the logic passes the code pins and holds the master off
vmaster master_en 0 0
vbeta beta_sel 0 0
cosc osc 0 5f
xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 master_en beta_sel osc iref vdd 0 sabrel_analog

.control
set num_threads=1
tran 2n 4u 0 2n
meas tran supply_current avg i(vdd) from=2u to=4u
let power_mw = -supply_current * @vdd[dc] * 1000
echo "power_mw = $&power_mw"
.endc
.end
