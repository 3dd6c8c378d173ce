"""kudmon: trimmed power-on-reset and brown-out monitor for a 3.3 V rail (SKY130 5 V devices).

Python side of the IP: the production trim procedure (kudmon.trim) and the
divider's ratio table that it reads (kudmon/divider_ratios.csv, written by
cells/divider.py).
"""
