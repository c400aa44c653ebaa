# Waveform measurements for the benches
