# Test input: a pair without its finger width.
set sizing {
    devices {
        M1 {cell biopot_ota role {input pair} model nfet_01v8 length_um 4 fingers 16 m 1 rows 2 nets {d DN g INN s TAIL b VSS}}
        M2 {cell biopot_ota role {input pair} model nfet_01v8 length_um 4 fingers 16 m 1 rows 2 nets {d DP g INP s TAIL b VSS}}
    }
}
