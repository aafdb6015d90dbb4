Spradel clock generator bench
.csparam supply={vdd}
.include $ROOT/netlist/clkgen.spice

* supply and clock
VSUP vdd_source 0 {vdd}
RSUP vdd_source vdd 1
VCLK clock_source 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
RCLK clock_source clock 50

XDUT vdd 0 clock p1 p1b p1e p1eb p2 p2b p2e p2eb latch store regclk clkgen

* phase loads: switch gates of both integrators, both adders and the CMFB, the DAC gates, the
* reset chain and wiring, with a fifth to spare
CP1 p1 0 450f
CP1B p1b 0 450f
CP1E p1e 0 120f
CP1EB p1eb 0 100f
CP2 p2 0 350f
CP2B p2b 0 350f
CP2E p2e 0 150f
CP2EB p2eb 0 150f

* latch clock into two comparators, register clock into the output register
XLATCHLOAD1 latch 0 0 vdd vdd latch_load1 sky130_fd_sc_hd__inv_4
XLATCHLOAD2 latch 0 0 vdd vdd latch_load2 sky130_fd_sc_hd__inv_4
CREG regclk 0 20f

* storage switch gates of two comparators and the wire
CSTORE store 0 30f

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(clock) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(latch) v(store) v(regclk) i(vsup)
echo "progress: clock generator transient, 62 ns"
tran 5p 62n
let half = supply/2
let low = supply/10
let high = supply*0.9

* time p1 to p2, after CLK falls at 42.5 ns
meas tran p1_fall when v(p1)=$&half fall=1 td=42n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=42n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=42n
meas tran p1eb_rise when v(p1eb)=$&half rise=1 td=42n
meas tran p2_rise when v(p2)=$&half rise=1 td=42n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=42n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=42n
meas tran p2eb_fall when v(p2eb)=$&half fall=1 td=42n

* time p2 to p1, after CLK rises at 55 ns
meas tran p2_fall when v(p2)=$&half fall=1 td=54.5n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=54.5n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=54.5n
meas tran p2eb_rise when v(p2eb)=$&half rise=1 td=54.5n
meas tran p1_rise when v(p1)=$&half rise=1 td=54.5n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=54.5n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=54.5n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=54.5n

* time the latch, storage and register clocks
meas tran latch_rise when v(latch)=$&half rise=1 td=42n
meas tran latch_fall when v(latch)=$&half fall=1 td=54.5n
meas tran store_rise when v(store)=$&half rise=1 td=42n
meas tran store_fall when v(store)=$&half fall=1 td=54.5n
meas tran store_low when v(store)=$&low fall=1 td=54.5n
meas tran regclk_rise when v(regclk)=$&half rise=1 td=42n

* measure edges, 10 to 90 percent
meas tran p1_edge_fall trig v(p1) val=$&high fall=1 td=42n targ v(p1) val=$&low fall=1 td=42n
meas tran p1_edge_rise trig v(p1) val=$&low rise=1 td=54.5n targ v(p1) val=$&high rise=1 td=54.5n
meas tran p1b_edge_rise trig v(p1b) val=$&low rise=1 td=42n targ v(p1b) val=$&high rise=1 td=42n
meas tran p1b_edge_fall trig v(p1b) val=$&high fall=1 td=54.5n targ v(p1b) val=$&low fall=1 td=54.5n
meas tran p1e_edge_fall trig v(p1e) val=$&high fall=1 td=42n targ v(p1e) val=$&low fall=1 td=42n
meas tran p1e_edge_rise trig v(p1e) val=$&low rise=1 td=54.5n targ v(p1e) val=$&high rise=1 td=54.5n
meas tran p1eb_edge_rise trig v(p1eb) val=$&low rise=1 td=42n targ v(p1eb) val=$&high rise=1 td=42n
meas tran p1eb_edge_fall trig v(p1eb) val=$&high fall=1 td=54.5n targ v(p1eb) val=$&low fall=1 td=54.5n
meas tran p2_edge_rise trig v(p2) val=$&low rise=1 td=42n targ v(p2) val=$&high rise=1 td=42n
meas tran p2_edge_fall trig v(p2) val=$&high fall=1 td=54.5n targ v(p2) val=$&low fall=1 td=54.5n
meas tran p2b_edge_fall trig v(p2b) val=$&high fall=1 td=42n targ v(p2b) val=$&low fall=1 td=42n
meas tran p2b_edge_rise trig v(p2b) val=$&low rise=1 td=54.5n targ v(p2b) val=$&high rise=1 td=54.5n
meas tran p2e_edge_rise trig v(p2e) val=$&low rise=1 td=42n targ v(p2e) val=$&high rise=1 td=42n
meas tran p2e_edge_fall trig v(p2e) val=$&high fall=1 td=54.5n targ v(p2e) val=$&low fall=1 td=54.5n
meas tran p2eb_edge_fall trig v(p2eb) val=$&high fall=1 td=42n targ v(p2eb) val=$&low fall=1 td=42n
meas tran p2eb_edge_rise trig v(p2eb) val=$&low rise=1 td=54.5n targ v(p2eb) val=$&high rise=1 td=54.5n

* average the supply over one period
meas tran supply_current avg i(vsup) from=35n to=60n

* take each switch as off at the later of its two gate edges, on at the earlier
let p1_off = larger(p1_fall, p1b_rise)
let p1e_off = larger(p1e_fall, p1eb_rise)
let p2_on = smaller(smaller(p2_rise, p2b_fall), smaller(p2e_rise, p2eb_fall))
let p2_off = larger(p2_fall, p2b_rise)
let p2e_off = larger(p2e_fall, p2eb_rise)
let p1_on = smaller(smaller(p1_rise, p1b_fall), smaller(p1e_rise, p1eb_fall))
let gap12 = p2_on - larger(p1_off, p1e_off)
let gap21 = p1_on - larger(p2_off, p2e_off)
let gap = smaller(gap12, gap21)*1e9

* take the bottom-plate lead the same way
let early = smaller(p1_off - p1e_off, p2_off - p2e_off)*1e9
let regclk_after = (regclk_rise - p2_rise)*1e9
let regclk_before = (p2_fall - regclk_rise)*1e9
let regclk_margin = smaller(regclk_after, regclk_before)
let latch_lag = (latch_rise - p1e_fall)*1e9
let latch_reset = (latch_fall - p2e_off)*1e9

* the latch resets while the storage switches hold its inputs, and they open before p1 moves the
* adders' bottom plates
let reset_lead = (store_fall - latch_fall)*1e9
let store_lead = (smaller(p1_rise, p1b_fall) - store_low)*1e9
let store_start = (store_rise - p2_on)*1e9

* sum up
let skew = larger(larger(abs(p1_fall - p1b_rise), abs(p1e_fall - p1eb_rise)), larger(abs(p2_rise - p2b_fall), abs(p2e_rise - p2eb_fall)))*1e9
let edge = larger(larger(larger(p1_edge_fall, p1_edge_rise), larger(p1b_edge_rise, p1b_edge_fall)), larger(larger(p1e_edge_fall, p1e_edge_rise), larger(p1eb_edge_rise, p1eb_edge_fall)))
let edge = larger(edge, larger(larger(larger(p2_edge_fall, p2_edge_rise), larger(p2b_edge_rise, p2b_edge_fall)), larger(larger(p2e_edge_fall, p2e_edge_rise), larger(p2eb_edge_rise, p2eb_edge_fall))))*1e9
let clk_power = -supply_current*supply*1e6
echo "gap_ns = $&gap"
echo "early_ns = $&early"
echo "regclk_after_ns = $&regclk_after"
echo "regclk_before_ns = $&regclk_before"
echo "regclk_margin_ns = $&regclk_margin"
echo "latch_lag_ns = $&latch_lag"
echo "latch_reset_ns = $&latch_reset"
echo "reset_lead_ns = $&reset_lead"
echo "store_lead_ns = $&store_lead"
echo "store_start_ns = $&store_start"
echo "complement_skew_ns = $&skew"
echo "edge_max_ns = $&edge"
echo "clk_power_uw = $&clk_power"
.endc
.end
