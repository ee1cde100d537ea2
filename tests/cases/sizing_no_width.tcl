# Test input: a pair without its finger width.
set sizing {
    pair {
        model sky130_fd_pr__nfet_01v8
        length_um 4
        fingers 16
        rows 2
        drain_current_ua 2.2
        gm_over_id_per_v 24
    }
}
