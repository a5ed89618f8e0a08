"""emmwritepath: benches, model and measurements of the write path."""
