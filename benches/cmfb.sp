sabrel cmfb probe test
.include cells/sabrel.sp
vdd vdd 0 {vdd}
iref vdd iref 10u
vrange range 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
ecm cmdrv 0 vcm 0 1
rsp cmdrv vinp 1k
rsn cmdrv vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
vpa sap ap dc 0 ac 1
vna san an dc 0 ac 1
ipa 0 sap dc 0 ac 0
ina 0 san dc 0 ac 0
vpb sbp voutp dc 0 ac 0
vnb sbn voutn dc 0 ac 0
ipb 0 sbp dc 0 ac 0
inb 0 sbn dc 0 ac 0
xdut vinp vinn voutp voutn ap an sap san sbp sbn vcm range code5 code4 code3 code2 code1 code0 iref vdd 0 sabrel_open
.control
set num_threads=1
let vddv = @vdd[dc]
print vddv
echo "plot $curplot"
op
print v(ap) v(an) v(voutp) v(vcm) v(xdut.x1.xg1.x2.sc)
echo "plot $curplot"
ac dec 10 10 1g
echo "plot $curplot"
let vx = (v(ap)+v(an))/2
let vy = (v(sap)+v(san))/2
let tv = -vx/vy
alter @vpa[acmag] = 0
alter @vna[acmag] = 0
alter @ipa[acmag] = 1
alter @ina[acmag] = 1
ac dec 10 10 1g
echo "plot $curplot"
let ix = -(i(vpa)+i(vna))
let iy = ix + 2
let ti = -ix/iy
set p1 = ac1
let tv2 = {$p1}.tv
let tt = (tv2*ti-1)/(tv2+ti+2)
print db(tt)[0] cph(tt)[0] db(tv2)[0] db(ti)[0]
destroy all
echo "plot $curplot"
op
echo "plot $curplot"
.endc
.end
