# Hand-calculated from the budget of the plan until sisamp size writes this
# file. The upper corner needs gm1 of 50 uS or more, and flicker noise needs a
# gate area near 800 um^2 a device. The plan's device data give gm/ID of
# 24 /V at 25 nA/um of width for L of 0.5 to 4 um, so L is the longest
# measured 4 um and W = 800 um^2 / 4 um = 200 um. At 2.2 uA a side that is
# 11 nA/um, deeper in weak inversion than 25 nA/um, so gm1 = 24 /V x 2.2 uA =
# 52.8 uS or more. The width is cut into 16 fingers of 12.5 um in 2 rows.
set sizing {
    pair {
        model sky130_fd_pr__nfet_01v8
        finger_width_um 12.5
        length_um 4
        fingers 16
        rows 2
        drain_current_ua 2.2
        gm_over_id_per_v 24
    }
}
