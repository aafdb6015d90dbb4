library ("small") {
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.753600;
  }
}
