"""Measuring code of the HAWTC benches; benches/hawtc_bench.py is its one entry."""
