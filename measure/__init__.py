# Waveform measurements of the whole-pump benches
