"""Sequential cells: their description (spec), single-event upset benches (strike, upset,
tmr) and the stimulus shared with the sequential characterisation (views/characterize_seq)."""
