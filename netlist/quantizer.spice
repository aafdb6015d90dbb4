* Spradel quantizer
.include comparator.spice

.subckt quantizer VDD VSS YHP YHN YLP YLN LATCH STORE HI LO POS ZERO VBP

* threshold comparators
* Swap the LO comparator's inputs and invert its output, so that both comparators in reset give
* HI = 0 and LO = 1, the zero code: a late decision then moves the DAC from zero to a reference and
* never from one reference to the other.
XHIGH VDD VSS YHP YHN LATCH STORE HI VBP comparator
XLOW VDD VSS YLN YLP LATCH STORE low_bar VBP comparator
XLOINV low_bar VSS VSS VDD VDD LO sky130_fd_sc_hd__inv_4 $ same drive as the comparator output

* output code
XPOS HI LO VSS VSS VDD VDD POS sky130_fd_sc_hd__and2_1
XZERO HI LO VSS VSS VDD VDD ZERO sky130_fd_sc_hd__xor2_1

* wire load estimates
Cw_HI HI VSS 10f
Cw_LO LO VSS 10f
Cw_low_bar low_bar VSS 2f
Cw_POS POS VSS 5f
Cw_ZERO ZERO VSS 5f
.ends quantizer
