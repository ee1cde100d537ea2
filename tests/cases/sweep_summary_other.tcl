# Written by sisamp sweep from tests/cases/spec_no_config.spec.
set summary {spec tests/cases/spec_no_config.spec winner telescopic bests {telescopic {topology telescopic candidate 6} folded {topology folded candidate 2}} points {}}
