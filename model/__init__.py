"""Meetrix phase-domain model: the tracking loop's z-domain equations, the output's jitter transfer
and noise, and an edge-level form of the analog blocks for the logic's bench. It never runs a
simulation; its parameters come from the block benches (model.params.Fit)."""
