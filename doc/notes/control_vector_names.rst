Vector names read as operators
==============================

Two vectors of a bench's control block were first named lt and on. Ngspice reads both words as
operators in an expression, so the lines that used them failed and the run printed no figure. The
vectors were renamed with whole words, and each bench's post script fails when a figure is missing.
