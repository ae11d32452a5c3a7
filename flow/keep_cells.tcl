# The comparator clock drivers and the pin driver are sized for the low rail, so they stay.
# This runs once the power grid has connected them, because global_connect skips a cell that
# is marked dont_touch.
foreach name {clock_driver_a clock_driver_b pin_driver} {
  set_dont_touch [get_cells $name]
}
