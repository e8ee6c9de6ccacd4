output common mode after a supply ramp from zero
.include cells/sabrel.sp
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 10u)

* range low, code 32, pins following the supply through 1k
rrange range 0 1k
ecode5 codedrv5 0 vdd 0 1
rcode5 codedrv5 code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* driving stage at vcm
ecm cmdrv 0 vcm 0 1
rsp cmdrv vinp 1k
rsn cmdrv vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 iref vdd 0 sabrel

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
