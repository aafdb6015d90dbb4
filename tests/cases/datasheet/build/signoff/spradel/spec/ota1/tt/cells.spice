* The cells of bench ota1
* ota1, extracted by the project
* ota1
.subckt ota1 VDD VSS INP INN
.ends ota1
