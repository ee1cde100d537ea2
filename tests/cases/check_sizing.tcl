# Sizing of the stand-in netlist tests/cases/check_amp.spice, with
# predictions at tt (37 C, Ut = kT/q = 26.73 mV) from the hand calculations below.
#
# MB, two nfet_01v8 of 10/1 um in parallel, is a diode that takes the whole
# bias of 1 uA. Its gm is ID / (n Ut) with a slope factor n of 1.5, that is
# 1 uA / 40.09 mV = 24.94 uS, and its gds is ID / VA with an Early voltage of
# 10 V for its 1 um of length, that is 0.1 uS. Its VGS, which is its VDS,
# and its VDSsat are not hand figures: they are read off the tt table
# (sisamp lookup --corner tt --l 1 --density 5e-8 --vds 0.5 nfet_01v8, where
# the table's 10 um finger width is MB's), 0.502 V and 0.048 V. MB is the
# stand-in's signal path; 0.502 V is far above the larger of 0.098 V and 4 UT.
#
# RP, MPA and MPB in series between VREF and a node of their own, is given a
# round 1 Gohm. With no drain-source voltage MPA carries far less than 1 nA.
#
# R1 of 1 Mohm, from INP to OUT, is the only noise that reaches OUT. Its
# noise over the band of tests/cases/check_band.spec is
# sqrt(4 k T R (7000 Hz - 10 Hz)) = 10.94 uV. The 10 pF load on OUT puts a
# pole at 15.9 kHz on the signal and on that noise alike, so the noise
# referred to the input stays flat.
set sizing {
    generator {hand calculation for tests/check.test}
    topology  stand-in
    spec      tests/cases/check_band.spec
    vref_v    0.8
    ibias_ua  1
    cells {
        biopot_core {ports {IBIAS VSS VREF RST}}
        biopot_amp  {ports {VDD VSS INP INN OUT VREF IBIAS RST}}
    }
    instances {
        XCORE {cell biopot_amp of biopot_core nets {IBIAS VSS VREF RST}}
    }
    devices {
        MB  {cell biopot_core role {bias diode} model nfet_01v8 finger_width_um 10
             length_um 1 fingers 1 m 2 rows 1 nets {d IBIAS g IBIAS s VSS b VSS}}
        MPA {cell biopot_core role {pseudo-resistor} model pfet_01v8 finger_width_um 1
             length_um 10 fingers 1 m 1 rows 1 nets {d PM g RST s VREF b VREF}}
        MPB {cell biopot_core role {pseudo-resistor} model pfet_01v8 finger_width_um 1
             length_um 10 fingers 1 m 1 rows 1 nets {d PM g RST s VREF b VREF}}
    }
    signal_path {MB}
    predicted {
        tt {
            figures {noise_uv 10.94}
            devices {
                MB  {id_a 1e-6 vds_v 0.502 vdsat_v 0.048 gm_s 24.94e-6 gds_s 0.1e-6}
                MPA {id_a 0 vds_v 0 vdsat_v 0.05 gm_s 1e-12 gds_s 1e-9}
            }
            pseudo {RP {devices {MPA MPB} resistance_ohm 1e9}}
        }
    }
}
