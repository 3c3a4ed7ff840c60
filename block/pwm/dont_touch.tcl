# The RTL's dont_touch attribute keeps the cells instantiated by name. The
# nets from each output register to its driver and from the driver to the
# port are kept here, so that no buffer lands on the distortion path. The
# registers themselves stay free, because OpenROAD refuses to reconnect a pin
# of a kept instance (ODB-0369) and clock tree synthesis must connect their
# clock pins.
foreach driver {pwm_driver pwm_n_driver} {
  set_dont_touch [get_nets -of_objects [get_pins $driver/A]]
  set_dont_touch [get_nets -of_objects [get_pins $driver/X]]
}
