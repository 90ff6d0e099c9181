"""genbq: models, sizing and measurement code of the switched-capacitor bandpass biquad."""
