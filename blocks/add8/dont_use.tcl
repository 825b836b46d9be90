# The floorplan step sets no dont-use cells of its own before its timing repair, which would
# otherwise swap an adder for the other adder.
set_dont_use $::env(DONT_USE_CELLS)
