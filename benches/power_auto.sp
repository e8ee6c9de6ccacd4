supply power in automatic mode, high range, master running
.include cells/sabrel.sp
.include cells/tune_master.sp
* the logic's outputs 10 ns after its clock edge: longer than the 5 ns step bound, so d_cosim never
* cuts an analog step back to an output it made, which the co-simulator can't undo (design notes)
.model tune_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tune_logic.vvp"] delay=10n
vdd vdd 0 {vdd}
iref vdd iref 10u

* automatic mode, high range, warm start from code 32, the code the loop holds at tt; trim 8
erange rangedrv 0 vdd 0 1
rrange rangedrv range 1k
eauto autodrv 0 vdd 0 1
rauto autodrv auto 1k
ecode5 code5drv 0 vdd 0 1
rcode5 code5drv code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
etrim3 trim3drv 0 vdd 0 1
rtrim3 trim3drv trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* 16 mhz reference clock and the loop's reset, released at 2 us
* the reference as a full-swing sine, which the logic's input bridge squares (as in the loop bench)
vclk clkdrv 0 sin({vdd/2} {vdd/2} 16meg)
rclk clkdrv clk 1k
vrst rstdrv 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rstdrv rst_n 1k

* driving stage with a full-scale 1 mhz tone, as for the power row
ecm cmdrv 0 vcm 0 1
vsp sp cmdrv sin(0 75m 1meg)
vsn sn cmdrv sin(0 -75m 1meg)
rsp sp vinp 1k
rsn sn vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
clocked locked 0 5f
xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 clk auto rst_n trim3 trim2 trim1 trim0 locked iref vdd 0 sabrel

.control
set num_threads=1
save vdd#branch xdut.osc xdut.master_en xdut.tc5 xdut.tc4 xdut.tc3 xdut.tc2 xdut.tc1 xdut.tc0
set xtrtol=7
tran 5n 32u

* the master runs from the reset's release at 2 us; the window starts at 22 us, 0.4 us before the logic's
* own wait for the master and the tune lines to settle (START_CYCLES, 20 us after two synchroniser and
* one idle clock) ends, and holds ten periods of the tone, all
* at code 32 since the logic's first decision comes some 150 us later (a window at 30 to 50 us read
* the same power, 2.70 mW at tt, in a transient 18 us longer)
meas tran supply_current avg i(vdd) from=22u to=32u
let power_mw = -supply_current * @vdd[dc] * 1000
meas tran enable find v(xdut.master_en) at=22u
* a master that does not run finds no edge and keeps these late defaults
let first_edge = 1
let tenth_edge = 1
meas tran first_edge when v(xdut.osc)=0.9 rise=1 from=22u
meas tran tenth_edge when v(xdut.osc)=0.9 rise=10 from=22u
let running = (enable gt 0.9) * (tenth_edge gt first_edge) * (tenth_edge lt 32e-6)
let code_held = (32*v(xdut.tc5)[length(time)-1] + 16*v(xdut.tc4)[length(time)-1] + 8*v(xdut.tc3)[length(time)-1] + 4*v(xdut.tc2)[length(time)-1] + 2*v(xdut.tc1)[length(time)-1] + v(xdut.tc0)[length(time)-1]) / @vdd[dc]
if running gt 0
  echo "power_mw = $&power_mw"
else
  echo "the master did not run in the window, so no power_mw is printed"
end
echo "master_running = $&running"
echo "code_held = $&code_held"
.endc
.end
