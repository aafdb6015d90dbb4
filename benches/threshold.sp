Spradel comparator threshold bench
.csparam supply={vdd}
.include $ROOT/netlist/clkgen.spice
.include $ROOT/netlist/quantizer.spice

* supplies: the quantizer on its own pin for its current
VSUP vdd_source 0 {vdd}
RSUP vdd_source vdd 1
VQUANT quantizer_source 0 {vdd}
RQUANT quantizer_source vdd_quantizer 1

* clock and bias
VCLK clock_source 0 pulse({vdd} 0 0.5n 150p 150p 12.35n 25n)
RCLK clock_source clock 50
IREF vbp 0 10u
XREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* references and common modes
VREFP refp_source 0 0.70
RREFP refp_source refp 10
VREFN refn_source 0 0.10
RREFN refn_source refn 10
VCM cm_source 0 0.40
RCM cm_source cm 10
VCMO cmo_source 0 0.60
RCMO cmo_source cmo 10

* modulator input, shared by both adders
VUP up_source 0 0.58
RUP up_source up 100
VUN un_source 0 0.22
RUN un_source un 100

* integrator states at zero, through the OTA output resistance
VX1P x1p_source 0 0.60
RX1P x1p_source x1p 300
VX1N x1n_source 0 0.60
RX1N x1n_source x1n 300
VX2P x2p_source 0 0.60
RX2P x2p_source x2p 300
VX2N x2n_source 0 0.60
RX2N x2n_source x2n 300

XADDH vdd 0 up un x1p x1n x2p x2n cm cmo refn refp yhp yhn p1 p1b p2 p2b p2e p2eb adder
XADDL vdd 0 up un x1p x1n x2p x2n cm cmo refp refn ylp yln p1 p1b p2 p2b p2e p2eb adder
XCLOCK vdd 0 clock p1 p1b p1e p1eb p2 p2b p2e p2eb latch store regclk clkgen
XQUANT vdd_quantizer 0 yhp yhn ylp yln latch store hi lo pos zero vbp quantizer

* phase loads of the integrators
CP1 p1 0 150f
CP1B p1b 0 150f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2 p2 0 140f
CP2B p2b 0 150f
CP2E p2e 0 150f
CP2EB p2eb 0 150f
CREG regclk 0 20f
CPOS pos 0 10f
CZERO zero 0 10f

* DAC select gates on the quantizer outputs and p2
* The DAC select logic is left out, because it switches only after the decision, and its 110
* transistors made each search step 1.7 times longer.
CDACHI hi 0 13f
CDACLO lo 0 13f
CDACP2 p2 0 13f

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7
save v(hi) v(lo) v(latch) v(yhp) v(yhn) v(ylp) v(yln)
let half = supply/2

* Search each threshold by bisection over +-24 mV around its nominal position, five steps of one
* clock cycle each, with the input shared by both adders as in the modulator. Each step starts at
* the end of a p1, with the latches in reset and the coupling capacitors at their operating point,
* so that a whole p2 of offset storage, the release of the storage switches and the adder's own
* switch charge come before the decision, which is read late in the latch phase.
* Search the two thresholds one after the other: with both comparators near their thresholds in the
* same cycle, their kickback on the shared bias and supply moved a threshold by 45 mV.
let span = 0.024
let steps = 5
let nominal = vector(2)
let nominal[0] = 0.30
let nominal[1] = -0.30
let position = vector(2)
let attenuation = vector(2)
let unlatched = 0
let side = 0
while side < 2
  let below = nominal[side] - span
  let above = nominal[side] + span
  let tried = vector(steps)
  let seen = vector(steps)
  let step = 0
  while step < steps
    let input = (below + above)/2
    let plus = 0.4 + input/2
    let minus = 0.4 - input/2
    alter vup dc = $&plus
    alter vun dc = $&minus
    echo "progress: threshold $&side step $&step, input $&input V"
    tran 50p 30n 0 0.2n

    * read the comparator input just before the latch and the decision late in the latch phase
    if side = 0
      let difference = v(yhp) - v(yhn)
      let output = v(hi)
    else
      let difference = v(ylp) - v(yln)
      let output = v(lo)
    end

    meas tran y_latch find difference at=25.4n
    meas tran decision find output at=29.5n
    meas tran latch_level find v(latch) at=29.5n
    if latch_level < half
      let unlatched = unlatched + 1
    end
    let tried[step] = input
    let seen[step] = y_latch

    * move the bracket toward the threshold
    if decision > half
      let above = input
    else
      let below = input
    end
    destroy all
    let step = step + 1
  end

  * take the attenuation from the first two steps, 12 mV apart
  let attenuation[side] = (tried[1] - tried[0])/(seen[1] - seen[0])
  let position[side] = (below + above)/2

  * report a threshold at the edge of the search, or a search without latch edges, as far outside
  if unlatched > 0
    let position[side] = nominal[side] + 1
  end
  if abs(position[side] - nominal[side]) > span - 0.002
    let position[side] = nominal[side] + sgn(position[side] - nominal[side])
  end
  let side = side + 1
end

let high_mv = 1000*position[0]
let low_mv = 1000*position[1]
let attenuation_high = attenuation[0]
let attenuation_low = attenuation[1]
let offset_high_mv = (high_mv - 300)/attenuation_high
let offset_low_mv = (low_mv + 300)/attenuation_low
echo "unlatched_steps = $&unlatched"
echo "attenuation_high = $&attenuation_high"
echo "attenuation_low = $&attenuation_low"
echo "comparator_offset_high_mv = $&offset_high_mv"
echo "comparator_offset_low_mv = $&offset_low_mv"
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
.endc
.end
