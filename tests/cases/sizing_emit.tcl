# Test input written for the emitter tests: both cells, three devices, one
# capacitor of 3 units and one instance. MT is two copies of the diode MB on
# the same gate, so it sinks twice the bias current.
set sizing {
    vref_v      0.8
    ibias_ua    1
    mim         {unit_w_um 11.0 unit_l_um 11.0}
    cells {
        biopot_ota {ports {INN INP OUT IBIAS VDD VSS}}
        biopot_amp {ports {VDD VSS INP INN OUT VREF IBIAS RST}}
    }
    instances {
        XOTA {cell biopot_amp of biopot_ota nets {XN VREF OUT IBIAS VDD VSS}}
    }
    devices {
        MB {cell biopot_ota role {bias diode} model nfet_01v8 finger_width_um 2
            length_um 1 fingers 2 m 1 rows 1 nets {d IBIAS g IBIAS s VSS b VSS}}
        MT {cell biopot_ota role {output sink} model nfet_01v8 finger_width_um 2
            length_um 1 fingers 2 m 2 rows 1 nets {d OUT g IBIAS s VSS b VSS}}
        MI {cell biopot_ota role {input pair} model nfet_01v8 finger_width_um 2
            length_um 1 fingers 1 m 1 rows 1 nets {d VSS g INN s VSS b VSS}}
        MR {cell biopot_amp role {reset switch} model pfet_01v8_lvt finger_width_um 0.42
            length_um 0.35 fingers 1 m 1 rows 1 nets {d XN g RST s VREF b VREF}}
    }
    capacitors {
        CINN {cell biopot_amp role {input capacitor} top INN bottom XN units 3}
    }
}
