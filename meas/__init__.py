"""Pilnoa measurement functions: integrated noise, NEF, THD by FFT, corner frequencies, rejection,
windowed THD and common mode after a release.

Each function takes plain numpy arrays and raises MeasError on input that cannot give a figure
(empty, too short, non-finite, unsorted); the command-line wrappers turn that into a message on
stderr and a non-zero exit, never a figure.
"""
from .core import (MeasError, integrated_noise, nef, thd, corners, rejection_db, phase_margin, least_margin,
                   read_columns, read_complex, read_table, falling_edge, windows, recovery, decay_time,
                   middlebrook_ports, read_ports)

__all__ = ["MeasError", "integrated_noise", "nef", "thd", "corners", "rejection_db", "phase_margin", "least_margin", "read_columns",
           "read_complex", "read_table", "falling_edge", "windows", "recovery", "decay_time",
           "middlebrook_ports", "read_ports"]
