* varactor taps at their typical levels, through about the string's own impedance
vtap0source tap0source 0 0.62
vtap1source tap1source 0 0.70
vtap2source tap2source 0 1.40
rtap0 tap0source vtap0 50k
rtap1 tap1source vtap1 50k
rtap2 tap2source vtap2 50k
