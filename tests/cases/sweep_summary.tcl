# Written by sisamp sweep from specs/biopot_amp.spec.
set summary {spec specs/biopot_amp.spec winner telescopic bests {telescopic {topology telescopic candidate 6} folded {topology folded candidate 2}} points {}}
