"""Simulation and measurement helpers that the benches, the model and the channel share: ngspice decks and runs
(spice.py) and waveform measurements (measure.py). Nothing here imports from benches/, model/ or channel/."""
