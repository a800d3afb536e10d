"""Benhold stage 1: bench post-processing, trim search and measurements."""
