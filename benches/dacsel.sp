Spradel DAC select bench
.csparam supply={vdd}
.include $ROOT/netlist/dac.spice

* supply and logic inputs
VSUP vdd_source 0 {vdd}
RSUP vdd_source vdd 1
VRST rst_source 0 pwl(0.0000n {0*vdd} 107.0000n {0*vdd} 107.1500n {1*vdd} 207.0000n {1*vdd} 207.1500n {0*vdd})
VHI hi_source 0 pwl(0.0000n {0*vdd} 57.0000n {0*vdd} 57.1500n {1*vdd} 107.0000n {1*vdd} 107.1500n {0*vdd} 157.0000n {0*vdd} 157.1500n {1*vdd} 207.0000n {1*vdd} 207.1500n {0*vdd} 216.5000n {0*vdd} 216.6500n {1*vdd} 232.0000n {1*vdd} 232.1500n {0*vdd} 257.0000n {0*vdd} 257.1500n {1*vdd} 282.0000n {1*vdd} 282.1500n {0*vdd})
VLO lo_source 0 pwl(0.0000n {0*vdd} 32.0000n {0*vdd} 32.1500n {1*vdd} 57.0000n {1*vdd} 57.1500n {0*vdd} 82.0000n {0*vdd} 82.1500n {1*vdd} 107.0000n {1*vdd} 107.1500n {0*vdd} 132.0000n {0*vdd} 132.1500n {1*vdd} 157.0000n {1*vdd} 157.1500n {0*vdd} 182.0000n {0*vdd} 182.1500n {1*vdd} 241.5000n {1*vdd} 241.6500n {0*vdd} 257.0000n {0*vdd} 257.1500n {1*vdd} 282.0000n {1*vdd} 282.1500n {0*vdd})
VP2 p2_source 0 pwl(0.0000n {0*vdd} 15.0000n {0*vdd} 15.1500n {1*vdd} 26.0000n {1*vdd} 26.1500n {0*vdd} 40.0000n {0*vdd} 40.1500n {1*vdd} 51.0000n {1*vdd} 51.1500n {0*vdd} 65.0000n {0*vdd} 65.1500n {1*vdd} 76.0000n {1*vdd} 76.1500n {0*vdd} 90.0000n {0*vdd} 90.1500n {1*vdd} 101.0000n {1*vdd} 101.1500n {0*vdd} 115.0000n {0*vdd} 115.1500n {1*vdd} 126.0000n {1*vdd} 126.1500n {0*vdd} 140.0000n {0*vdd} 140.1500n {1*vdd} 151.0000n {1*vdd} 151.1500n {0*vdd} 165.0000n {0*vdd} 165.1500n {1*vdd} 176.0000n {1*vdd} 176.1500n {0*vdd} 190.0000n {0*vdd} 190.1500n {1*vdd} 201.0000n {1*vdd} 201.1500n {0*vdd} 215.0000n {0*vdd} 215.1500n {1*vdd} 226.0000n {1*vdd} 226.1500n {0*vdd} 240.0000n {0*vdd} 240.1500n {1*vdd} 251.0000n {1*vdd} 251.1500n {0*vdd} 265.0000n {0*vdd} 265.1500n {1*vdd} 276.0000n {1*vdd} 276.1500n {0*vdd} 290.0000n {0*vdd} 290.1500n {1*vdd} 301.0000n {1*vdd} 301.1500n {0*vdd})
RRST rst_source rst 50
RHI hi_source hi 50
RLO lo_source lo 50
RP2 p2_source p2 50
VCM cm 0 0.4

XDUT vdd 0 hi lo p2 rst selp selpb seln selnb selz selzb dac

* switch gates: two NMOS 22/0.15 a select, two PMOS 44/0.15 a complement, 30 fF of wire each
XNselp1 cm selp cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselpb1 cm selpb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNselp2 cm selp cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselpb2 cm selpb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWselp selp 0 30f
CWselpb selpb 0 30f
XNseln1 cm seln cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselnb1 cm selnb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNseln2 cm seln cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselnb2 cm selnb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWseln seln 0 30f
CWselnb selnb 0 30f
XNselz1 cm selz cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselzb1 cm selzb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNselz2 cm selz cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselzb2 cm selzb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWselz selz 0 30f
CWselzb selzb 0 30f

.control
set num_threads=1
save v(hi) v(lo) v(p2) v(rst) v(selp) v(selpb) v(seln) v(selnb) v(selz) v(selzb)
echo "progress: DAC select transient, 12 steps"
tran 5p 305.0000n
let half = supply/2

* count SELP and SELN high together
let both = ((v(selp) gt half) and (v(seln) gt half))
let count = length(both)
let before = both[0,count-2]
let after = both[1,count-1]
let starts = after gt before
let short = mean(starts)*length(starts) + both[0]

* check every select against its equation
let errors = 0
meas tran selp_0 find v(selp) at=24.0000n
meas tran selpb_0 find v(selpb) at=24.0000n
let errors = errors + ((selp_0 gt half) ne 0) + ((selpb_0 gt half) ne 1)
meas tran seln_0 find v(seln) at=24.0000n
meas tran selnb_0 find v(selnb) at=24.0000n
let errors = errors + ((seln_0 gt half) ne 1) + ((selnb_0 gt half) ne 0)
meas tran selz_0 find v(selz) at=24.0000n
meas tran selzb_0 find v(selzb) at=24.0000n
let errors = errors + ((selz_0 gt half) ne 0) + ((selzb_0 gt half) ne 1)
meas tran selp_1 find v(selp) at=11.0000n
meas tran selpb_1 find v(selpb) at=11.0000n
let errors = errors + ((selp_1 gt half) ne 0) + ((selpb_1 gt half) ne 1)
meas tran seln_1 find v(seln) at=11.0000n
meas tran selnb_1 find v(selnb) at=11.0000n
let errors = errors + ((seln_1 gt half) ne 0) + ((selnb_1 gt half) ne 1)
meas tran selz_1 find v(selz) at=11.0000n
meas tran selzb_1 find v(selzb) at=11.0000n
let errors = errors + ((selz_1 gt half) ne 0) + ((selzb_1 gt half) ne 1)
meas tran selp_2 find v(selp) at=49.0000n
meas tran selpb_2 find v(selpb) at=49.0000n
let errors = errors + ((selp_2 gt half) ne 0) + ((selpb_2 gt half) ne 1)
meas tran seln_2 find v(seln) at=49.0000n
meas tran selnb_2 find v(selnb) at=49.0000n
let errors = errors + ((seln_2 gt half) ne 0) + ((selnb_2 gt half) ne 1)
meas tran selz_2 find v(selz) at=49.0000n
meas tran selzb_2 find v(selzb) at=49.0000n
let errors = errors + ((selz_2 gt half) ne 1) + ((selzb_2 gt half) ne 0)
meas tran selp_3 find v(selp) at=36.0000n
meas tran selpb_3 find v(selpb) at=36.0000n
let errors = errors + ((selp_3 gt half) ne 0) + ((selpb_3 gt half) ne 1)
meas tran seln_3 find v(seln) at=36.0000n
meas tran selnb_3 find v(selnb) at=36.0000n
let errors = errors + ((seln_3 gt half) ne 0) + ((selnb_3 gt half) ne 1)
meas tran selz_3 find v(selz) at=36.0000n
meas tran selzb_3 find v(selzb) at=36.0000n
let errors = errors + ((selz_3 gt half) ne 0) + ((selzb_3 gt half) ne 1)
meas tran selp_4 find v(selp) at=74.0000n
meas tran selpb_4 find v(selpb) at=74.0000n
let errors = errors + ((selp_4 gt half) ne 0) + ((selpb_4 gt half) ne 1)
meas tran seln_4 find v(seln) at=74.0000n
meas tran selnb_4 find v(selnb) at=74.0000n
let errors = errors + ((seln_4 gt half) ne 0) + ((selnb_4 gt half) ne 1)
meas tran selz_4 find v(selz) at=74.0000n
meas tran selzb_4 find v(selzb) at=74.0000n
let errors = errors + ((selz_4 gt half) ne 1) + ((selzb_4 gt half) ne 0)
meas tran selp_5 find v(selp) at=61.0000n
meas tran selpb_5 find v(selpb) at=61.0000n
let errors = errors + ((selp_5 gt half) ne 0) + ((selpb_5 gt half) ne 1)
meas tran seln_5 find v(seln) at=61.0000n
meas tran selnb_5 find v(selnb) at=61.0000n
let errors = errors + ((seln_5 gt half) ne 0) + ((selnb_5 gt half) ne 1)
meas tran selz_5 find v(selz) at=61.0000n
meas tran selzb_5 find v(selzb) at=61.0000n
let errors = errors + ((selz_5 gt half) ne 0) + ((selzb_5 gt half) ne 1)
meas tran selp_6 find v(selp) at=99.0000n
meas tran selpb_6 find v(selpb) at=99.0000n
let errors = errors + ((selp_6 gt half) ne 1) + ((selpb_6 gt half) ne 0)
meas tran seln_6 find v(seln) at=99.0000n
meas tran selnb_6 find v(selnb) at=99.0000n
let errors = errors + ((seln_6 gt half) ne 0) + ((selnb_6 gt half) ne 1)
meas tran selz_6 find v(selz) at=99.0000n
meas tran selzb_6 find v(selzb) at=99.0000n
let errors = errors + ((selz_6 gt half) ne 0) + ((selzb_6 gt half) ne 1)
meas tran selp_7 find v(selp) at=86.0000n
meas tran selpb_7 find v(selpb) at=86.0000n
let errors = errors + ((selp_7 gt half) ne 0) + ((selpb_7 gt half) ne 1)
meas tran seln_7 find v(seln) at=86.0000n
meas tran selnb_7 find v(selnb) at=86.0000n
let errors = errors + ((seln_7 gt half) ne 0) + ((selnb_7 gt half) ne 1)
meas tran selz_7 find v(selz) at=86.0000n
meas tran selzb_7 find v(selzb) at=86.0000n
let errors = errors + ((selz_7 gt half) ne 0) + ((selzb_7 gt half) ne 1)
meas tran selp_8 find v(selp) at=124.0000n
meas tran selpb_8 find v(selpb) at=124.0000n
let errors = errors + ((selp_8 gt half) ne 0) + ((selpb_8 gt half) ne 1)
meas tran seln_8 find v(seln) at=124.0000n
meas tran selnb_8 find v(selnb) at=124.0000n
let errors = errors + ((seln_8 gt half) ne 0) + ((selnb_8 gt half) ne 1)
meas tran selz_8 find v(selz) at=124.0000n
meas tran selzb_8 find v(selzb) at=124.0000n
let errors = errors + ((selz_8 gt half) ne 1) + ((selzb_8 gt half) ne 0)
meas tran selp_9 find v(selp) at=111.0000n
meas tran selpb_9 find v(selpb) at=111.0000n
let errors = errors + ((selp_9 gt half) ne 0) + ((selpb_9 gt half) ne 1)
meas tran seln_9 find v(seln) at=111.0000n
meas tran selnb_9 find v(selnb) at=111.0000n
let errors = errors + ((seln_9 gt half) ne 0) + ((selnb_9 gt half) ne 1)
meas tran selz_9 find v(selz) at=111.0000n
meas tran selzb_9 find v(selzb) at=111.0000n
let errors = errors + ((selz_9 gt half) ne 0) + ((selzb_9 gt half) ne 1)
meas tran selp_10 find v(selp) at=149.0000n
meas tran selpb_10 find v(selpb) at=149.0000n
let errors = errors + ((selp_10 gt half) ne 0) + ((selpb_10 gt half) ne 1)
meas tran seln_10 find v(seln) at=149.0000n
meas tran selnb_10 find v(selnb) at=149.0000n
let errors = errors + ((seln_10 gt half) ne 0) + ((selnb_10 gt half) ne 1)
meas tran selz_10 find v(selz) at=149.0000n
meas tran selzb_10 find v(selzb) at=149.0000n
let errors = errors + ((selz_10 gt half) ne 1) + ((selzb_10 gt half) ne 0)
meas tran selp_11 find v(selp) at=136.0000n
meas tran selpb_11 find v(selpb) at=136.0000n
let errors = errors + ((selp_11 gt half) ne 0) + ((selpb_11 gt half) ne 1)
meas tran seln_11 find v(seln) at=136.0000n
meas tran selnb_11 find v(selnb) at=136.0000n
let errors = errors + ((seln_11 gt half) ne 0) + ((selnb_11 gt half) ne 1)
meas tran selz_11 find v(selz) at=136.0000n
meas tran selzb_11 find v(selzb) at=136.0000n
let errors = errors + ((selz_11 gt half) ne 0) + ((selzb_11 gt half) ne 1)
meas tran selp_12 find v(selp) at=174.0000n
meas tran selpb_12 find v(selpb) at=174.0000n
let errors = errors + ((selp_12 gt half) ne 0) + ((selpb_12 gt half) ne 1)
meas tran seln_12 find v(seln) at=174.0000n
meas tran selnb_12 find v(selnb) at=174.0000n
let errors = errors + ((seln_12 gt half) ne 0) + ((selnb_12 gt half) ne 1)
meas tran selz_12 find v(selz) at=174.0000n
meas tran selzb_12 find v(selzb) at=174.0000n
let errors = errors + ((selz_12 gt half) ne 1) + ((selzb_12 gt half) ne 0)
meas tran selp_13 find v(selp) at=161.0000n
meas tran selpb_13 find v(selpb) at=161.0000n
let errors = errors + ((selp_13 gt half) ne 0) + ((selpb_13 gt half) ne 1)
meas tran seln_13 find v(seln) at=161.0000n
meas tran selnb_13 find v(selnb) at=161.0000n
let errors = errors + ((seln_13 gt half) ne 0) + ((selnb_13 gt half) ne 1)
meas tran selz_13 find v(selz) at=161.0000n
meas tran selzb_13 find v(selzb) at=161.0000n
let errors = errors + ((selz_13 gt half) ne 0) + ((selzb_13 gt half) ne 1)
meas tran selp_14 find v(selp) at=199.0000n
meas tran selpb_14 find v(selpb) at=199.0000n
let errors = errors + ((selp_14 gt half) ne 0) + ((selpb_14 gt half) ne 1)
meas tran seln_14 find v(seln) at=199.0000n
meas tran selnb_14 find v(selnb) at=199.0000n
let errors = errors + ((seln_14 gt half) ne 0) + ((selnb_14 gt half) ne 1)
meas tran selz_14 find v(selz) at=199.0000n
meas tran selzb_14 find v(selzb) at=199.0000n
let errors = errors + ((selz_14 gt half) ne 1) + ((selzb_14 gt half) ne 0)
meas tran selp_15 find v(selp) at=186.0000n
meas tran selpb_15 find v(selpb) at=186.0000n
let errors = errors + ((selp_15 gt half) ne 0) + ((selpb_15 gt half) ne 1)
meas tran seln_15 find v(seln) at=186.0000n
meas tran selnb_15 find v(selnb) at=186.0000n
let errors = errors + ((seln_15 gt half) ne 0) + ((selnb_15 gt half) ne 1)
meas tran selz_15 find v(selz) at=186.0000n
meas tran selzb_15 find v(selzb) at=186.0000n
let errors = errors + ((selz_15 gt half) ne 0) + ((selzb_15 gt half) ne 1)
meas tran selp_16 find v(selp) at=224.0000n
meas tran selpb_16 find v(selpb) at=224.0000n
let errors = errors + ((selp_16 gt half) ne 1) + ((selpb_16 gt half) ne 0)
meas tran seln_16 find v(seln) at=224.0000n
meas tran selnb_16 find v(selnb) at=224.0000n
let errors = errors + ((seln_16 gt half) ne 0) + ((selnb_16 gt half) ne 1)
meas tran selz_16 find v(selz) at=224.0000n
meas tran selzb_16 find v(selzb) at=224.0000n
let errors = errors + ((selz_16 gt half) ne 0) + ((selzb_16 gt half) ne 1)
meas tran selp_17 find v(selp) at=211.0000n
meas tran selpb_17 find v(selpb) at=211.0000n
let errors = errors + ((selp_17 gt half) ne 0) + ((selpb_17 gt half) ne 1)
meas tran seln_17 find v(seln) at=211.0000n
meas tran selnb_17 find v(selnb) at=211.0000n
let errors = errors + ((seln_17 gt half) ne 0) + ((selnb_17 gt half) ne 1)
meas tran selz_17 find v(selz) at=211.0000n
meas tran selzb_17 find v(selzb) at=211.0000n
let errors = errors + ((selz_17 gt half) ne 0) + ((selzb_17 gt half) ne 1)
meas tran selp_18 find v(selp) at=249.0000n
meas tran selpb_18 find v(selpb) at=249.0000n
let errors = errors + ((selp_18 gt half) ne 0) + ((selpb_18 gt half) ne 1)
meas tran seln_18 find v(seln) at=249.0000n
meas tran selnb_18 find v(selnb) at=249.0000n
let errors = errors + ((seln_18 gt half) ne 1) + ((selnb_18 gt half) ne 0)
meas tran selz_18 find v(selz) at=249.0000n
meas tran selzb_18 find v(selzb) at=249.0000n
let errors = errors + ((selz_18 gt half) ne 0) + ((selzb_18 gt half) ne 1)
meas tran selp_19 find v(selp) at=236.0000n
meas tran selpb_19 find v(selpb) at=236.0000n
let errors = errors + ((selp_19 gt half) ne 0) + ((selpb_19 gt half) ne 1)
meas tran seln_19 find v(seln) at=236.0000n
meas tran selnb_19 find v(selnb) at=236.0000n
let errors = errors + ((seln_19 gt half) ne 0) + ((selnb_19 gt half) ne 1)
meas tran selz_19 find v(selz) at=236.0000n
meas tran selzb_19 find v(selzb) at=236.0000n
let errors = errors + ((selz_19 gt half) ne 0) + ((selzb_19 gt half) ne 1)
meas tran selp_20 find v(selp) at=274.0000n
meas tran selpb_20 find v(selpb) at=274.0000n
let errors = errors + ((selp_20 gt half) ne 1) + ((selpb_20 gt half) ne 0)
meas tran seln_20 find v(seln) at=274.0000n
meas tran selnb_20 find v(selnb) at=274.0000n
let errors = errors + ((seln_20 gt half) ne 0) + ((selnb_20 gt half) ne 1)
meas tran selz_20 find v(selz) at=274.0000n
meas tran selzb_20 find v(selzb) at=274.0000n
let errors = errors + ((selz_20 gt half) ne 0) + ((selzb_20 gt half) ne 1)
meas tran selp_21 find v(selp) at=261.0000n
meas tran selpb_21 find v(selpb) at=261.0000n
let errors = errors + ((selp_21 gt half) ne 0) + ((selpb_21 gt half) ne 1)
meas tran seln_21 find v(seln) at=261.0000n
meas tran selnb_21 find v(selnb) at=261.0000n
let errors = errors + ((seln_21 gt half) ne 0) + ((selnb_21 gt half) ne 1)
meas tran selz_21 find v(selz) at=261.0000n
meas tran selzb_21 find v(selzb) at=261.0000n
let errors = errors + ((selz_21 gt half) ne 0) + ((selzb_21 gt half) ne 1)
meas tran selp_22 find v(selp) at=299.0000n
meas tran selpb_22 find v(selpb) at=299.0000n
let errors = errors + ((selp_22 gt half) ne 0) + ((selpb_22 gt half) ne 1)
meas tran seln_22 find v(seln) at=299.0000n
meas tran selnb_22 find v(selnb) at=299.0000n
let errors = errors + ((seln_22 gt half) ne 1) + ((selnb_22 gt half) ne 0)
meas tran selz_22 find v(selz) at=299.0000n
meas tran selzb_22 find v(selzb) at=299.0000n
let errors = errors + ((selz_22 gt half) ne 0) + ((selzb_22 gt half) ne 1)
meas tran selp_23 find v(selp) at=286.0000n
meas tran selpb_23 find v(selpb) at=286.0000n
let errors = errors + ((selp_23 gt half) ne 0) + ((selpb_23 gt half) ne 1)
meas tran seln_23 find v(seln) at=286.0000n
meas tran selnb_23 find v(selnb) at=286.0000n
let errors = errors + ((seln_23 gt half) ne 0) + ((selnb_23 gt half) ne 1)
meas tran selz_23 find v(selz) at=286.0000n
meas tran selzb_23 find v(selzb) at=286.0000n
let errors = errors + ((selz_23 gt half) ne 0) + ((selzb_23 gt half) ne 1)

* time from the zero gate off to the reference gate on, late decisions
meas tran zero_off_8 when v(selz)=$&half fall=1 td=216.0000n
meas tran zerob_off_8 when v(selzb)=$&half rise=1 td=216.0000n
meas tran ref_on_8 when v(selp)=$&half rise=1 td=216.0000n
meas tran refb_on_8 when v(selpb)=$&half fall=1 td=216.0000n
let gap_8 = ((ref_on_8 + refb_on_8 - abs(ref_on_8 - refb_on_8))/2 - (zero_off_8 + zerob_off_8 + abs(zero_off_8 - zerob_off_8))/2)*1e9
meas tran zero_off_9 when v(selz)=$&half fall=1 td=241.0000n
meas tran zerob_off_9 when v(selzb)=$&half rise=1 td=241.0000n
meas tran ref_on_9 when v(seln)=$&half rise=1 td=241.0000n
meas tran refb_on_9 when v(selnb)=$&half fall=1 td=241.0000n
let gap_9 = ((ref_on_9 + refb_on_9 - abs(ref_on_9 - refb_on_9))/2 - (zero_off_9 + zerob_off_9 + abs(zero_off_9 - zerob_off_9))/2)*1e9
let bbm = gap_8
let bbm = (bbm + gap_9 - abs(bbm - gap_9))/2

* select edges, 10 to 90 percent, into the full load
let low = supply/10
let high = supply*0.9
meas tran edge_selp trig v(selp) val=$&low rise=1 td=89.0000n targ v(selp) val=$&high rise=1 td=89.0000n
meas tran edge_selpb trig v(selpb) val=$&high fall=1 td=89.0000n targ v(selpb) val=$&low fall=1 td=89.0000n
meas tran edge_seln trig v(seln) val=$&low rise=1 td=14.0000n targ v(seln) val=$&high rise=1 td=14.0000n
meas tran edge_selnb trig v(selnb) val=$&high fall=1 td=14.0000n targ v(selnb) val=$&low fall=1 td=14.0000n
meas tran edge_selz trig v(selz) val=$&low rise=1 td=39.0000n targ v(selz) val=$&high rise=1 td=39.0000n
meas tran edge_selzb trig v(selzb) val=$&high fall=1 td=39.0000n targ v(selzb) val=$&low fall=1 td=39.0000n
let edge = edge_selp
let edge = (edge + edge_selpb + abs(edge - edge_selpb))/2
let edge = (edge + edge_seln + abs(edge - edge_seln))/2
let edge = (edge + edge_selnb + abs(edge - edge_selnb))/2
let edge = (edge + edge_selz + abs(edge - edge_selz))/2
let edge = (edge + edge_selzb + abs(edge - edge_selzb))/2
let edge = edge*1e9
echo "short_count = $&short"
echo "dac_errors = $&errors"
echo "break_before_make_ns = $&bbm"
echo "select_edge_ns = $&edge"
.endc
.end
