Stale cells in the layout build
===============================

Magic reads a cell from the working folder when one of the same name is on disk, so a layout script
run a second time in the same folder adds its shapes to the previous run's cell, and DRC then finds
hundreds of false errors. Magic also exits with status 0 when the script stops on an error. make
layout therefore removes build/layout before it runs the script, and fails unless rf_core.gds, which
the script writes last, is there afterwards.
