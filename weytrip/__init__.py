"""Measurement and run helpers of the weytrip cyclic ADC macro."""
