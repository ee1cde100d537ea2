# Written by sisamp sweep from specs/biopot_amp.spec, before the summary named its specification.
set summary {winner telescopic bests {telescopic {topology telescopic candidate 6} folded {topology folded candidate 2}} points {}}
