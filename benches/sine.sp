* Whole-modulator sine conversion
.include $ROOT/netlist/spradel.spice
.param period=25n
.param delay=5n
.param amplitude=0.15
.param ftone={3/(1024*period)}

* supply, references and input through their source impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VREFP vrefp_src 0 0.7
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 0.1
RREFN vrefn_src vrefn 10
VINP vinp_src 0 SIN(0.4 {amplitude} {ftone} 0 0 0)
RINP vinp_src vinp 100
VINN vinn_src 0 SIN(0.4 {-amplitude} {ftone} 0 0 0)
RINN vinn_src vinn 100

* clock and reset
VCLK clk_src 0 PULSE(0 {vdd} {delay} 150p 150p {period/2 - 150p} {period})
RCLK clk_src clk 50
* Hold RST_N for 0.7 us, because the CMFB control nodes start from an arbitrary operating point
* and the common modes take about 0.5 us to settle.
VRST rst_src 0 PWL(0 0 700n 0 700.15n {vdd})
RRST rst_src rst_n 50

XDUT vdd 0 vinp vinn vrefp vrefn clk rst_n dout1 dout0 spradel

* output pins drive the next stage
CDOUT1 dout1 0 20f
CDOUT0 dout0 0 20f

.control
set num_threads=1
save clk dout1 dout0 xdut.int_rst
* Cap the step at 0.1 ns: at 0.25 ns ngspice steps over flip-flop transitions now and then and
* the output code goes wrong.
option klu
tran 0.1n 28.02u

* write the output code for the post script
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(clk) v(dout1) v(dout0) v(xdut.int_rst)
.endc
.end
