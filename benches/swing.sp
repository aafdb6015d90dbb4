* First-integrator swing, DC error and power
.include $ROOT/netlist/spradel.spice
.param dcin=0
.param period=25n
.param delay=5n

* supply, references and input through their source impedances
* The corner's supply voltage is taken on the VDD pin, so VSUP drives the pin directly.
VSUP vdd 0 {vdd}
VREFP vrefp_src 0 0.7
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 0.1
RREFN vrefn_src vrefn 10
VINP vinp_src 0 {0.4 + dcin/2}
RINP vinp_src vinp 100
VINN vinn_src 0 {0.4 - dcin/2}
RINN vinn_src vinn 100

* clock and reset
VCLK clk_src 0 PULSE(0 {vdd} {delay} 150p 150p {period/2 - 150p} {period})
RCLK clk_src clk 50
* Hold RST_N for 0.75 us, because the CMFB control nodes start from an arbitrary operating point
* and the common modes take about 0.5 us to settle. The integrators are released on the second
* p1e after it, about 0.78 us into the run.
VRST rst_src 0 PWL(0 0 750n 0 750.15n {vdd})
RRST rst_src rst_n 50

XDUT vdd 0 vinp vinn vrefp vrefn clk rst_n dout1 dout0 spradel

* output pins drive the next stage
CDOUT1 dout1 0 20f
CDOUT0 dout0 0 20f

.control
set num_threads=1
save vdd vrefp vrefn vinp_src vinn_src clk dout1 dout0 xdut.int_rst xdut.x1p xdut.x1n xdut.x2p xdut.x2n
+ xdut.yhp xdut.yhn xdut.ylp xdut.yln xdut.vcm xdut.vcmo xdut.sum1p xdut.sum1n xdut.sum2p xdut.sum2n
+ xdut.p1e xdut.p2 xdut.p2e i(VSUP) i(VREFP) i(VREFN)
* Cap the step at 0.1 ns: at 0.25 ns ngspice steps over flip-flop transitions now and then and
* the output code goes wrong.
option klu
tran 0.1n 5.82u

* write the run for the post script
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let adder_high = v(xdut.yhp) - v(xdut.yhn)
let adder_low = v(xdut.ylp) - v(xdut.yln)
let input = v(vinp_src) - v(vinn_src)
let ycm = (v(xdut.yhp) + v(xdut.yhn)) / 2
let ylcm = (v(xdut.ylp) + v(xdut.yln)) / 2
let sum1cm = (v(xdut.sum1p) + v(xdut.sum1n)) / 2
let sum2cm = (v(xdut.sum2p) + v(xdut.sum2n)) / 2
let pvdd = -v(vdd) * i(VSUP)
let pvrefp = -v(vrefp) * i(VREFP)
let pvrefn = -v(vrefn) * i(VREFN)
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(clk) v(dout1) v(dout0) v(xdut.int_rst) x1 x2 adder_high adder_low input pvdd pvrefp pvrefn
+ ycm ylcm sum1cm sum2cm v(xdut.vcm) v(xdut.vcmo) v(xdut.p1e) v(xdut.p2) v(xdut.p2e)
.endc
.end
