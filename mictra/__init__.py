"""Mictra: sizing, layout and sign-off of the MEA electrode front end on IHP SG13G2."""

KIT = "ihp-sg13g2"
