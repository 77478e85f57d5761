# Device sizes without a model

Three sizes failed in ngspice with no valid model or a BSIM parameter error, and were changed. pfet_01v8_lvt has no model under L = 0.35 µm. A pfet_01v8 of W = 0.42 µm and L = 20 µm stops the ss corner with a BSIM error, so long narrow pull-ups use W = 0.5 µm or L = 8 µm pieces in series. No MOS model covers L above 20 µm, so the op-amp load and the long bias devices are built from series pieces of at most 20 µm.
