"""Vintre receive lane: models, benches and tools."""
