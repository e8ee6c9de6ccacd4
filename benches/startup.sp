output common mode after a supply ramp from zero
.include cells/sabrel.sp
.include cells/tune_master.sp
* dc values for the operating points after the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd iref dc 10u pwl(0 0 10u 10u)

* range low, code 32 from vsel, pins following the supply through 1k; range and code altered for
* the operating points
.func bit(x, w) {floor(floor(x + 0.5)/w) - 2*floor(floor(x + 0.5)/(2*w))}
vsel csel 0 32
erange rangedrv 0 vdd 0 0
rrange rangedrv range 1k
bcode5 codedrv5 0 v = v(vdd)*bit(v(csel), 32)
rcode5 codedrv5 code5 1k
bcode4 codedrv4 0 v = v(vdd)*bit(v(csel), 16)
rcode4 codedrv4 code4 1k
bcode3 codedrv3 0 v = v(vdd)*bit(v(csel), 8)
rcode3 codedrv3 code3 1k
bcode2 codedrv2 0 v = v(vdd)*bit(v(csel), 4)
rcode2 codedrv2 code2 1k
bcode1 codedrv1 0 v = v(vdd)*bit(v(csel), 2)
rcode1 codedrv1 code1 1k
bcode0 codedrv0 0 v = v(vdd)*bit(v(csel), 1)
rcode0 codedrv0 code0 1k

* driving stage at vcm
ecm cmdrv 0 vcm 0 1
rsp cmdrv vinp 1k
rsn cmdrv vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
* manual mode: the logic passes the code pins and holds the master off
vmaster master_en 0 0
vbeta beta_sel 0 0
cosc osc 0 5f
xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 master_en beta_sel osc iref vdd 0 sabrel_analog

.control
set num_threads=1
tran 20n 50u 0 20n
let cm_b = (v(voutp) + v(voutn)) / 2 - v(vcm)
let cm_a = (v(xdut.ap) + v(xdut.an)) / 2 - v(vcm)
meas tran error_b find cm_b at=50u
meas tran error_a find cm_a at=50u
let cm_error_mv = 1000 * max(abs(error_a), abs(error_b))
let cm_b_mv = 1000 * error_b
let cm_a_mv = 1000 * error_a
echo "cm_error_mv = $&cm_error_mv"
echo "node_b_cm_mv = $&cm_b_mv"
echo "node_a_cm_mv = $&cm_a_mv"

.endc
.end
