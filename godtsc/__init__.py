"""Trim search, step fit and spectrum of the godtsc biquad."""
