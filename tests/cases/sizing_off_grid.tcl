# Test input: a pair finger width 2 nm off the 5 nm grid.
set sizing {
    pair {
        model sky130_fd_pr__nfet_01v8
        finger_width_um 12.502
        length_um 4
        fingers 16
        rows 2
        drain_current_ua 2.2
        gm_over_id_per_v 24
    }
}
