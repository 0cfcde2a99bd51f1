# OpenROAD reads a dont_touch attribute as an integer and stops on the RTL's "true", so the
# attribute is given the value 1 here and reaches the netlist in a form that it takes.
setattr -set dont_touch 1 a:dont_touch
