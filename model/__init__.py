"""Verilog-A model of the OTA: parameter extraction and its bench."""
