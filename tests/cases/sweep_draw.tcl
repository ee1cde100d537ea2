# Limits and winner for the draw tests of plot.test: the rows of
# specs/biopot_amp.spec that the figures draw, and the telescopic candidate of
# least supply current among those of sweep_telescopic.csv that meet every
# binding row.
set draw {
    spec   {noise_max_uv 6 current_max_ua 5 band_hz {10 7000}}
    winner {topology telescopic candidate 6}
}
