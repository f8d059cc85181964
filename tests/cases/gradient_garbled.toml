# Slot lists that one_array must refuse, each a small array with one fault

# a symbol that no leg uses
unknown = [["P", 0.0, 0.0], ["X", 1.0, 0.0], ["B", 2.0, 0.0]]

# no input leg unit
no_input = [["D", 0.0, 0.0], ["B", 1.0, 0.0], ["B", 2.0, 0.0]]

# two units on one gate centre
repeated = [["P", 0.0, 0.0], ["B", 1.0, 0.0], ["B", 1.0, 0.0]]

# a coordinate written as text
text_position = [["P", 0.0, 0.0], ["B", "1.0", 0.0]]

# a slot without its y
short_slot = [["P", 0.0, 0.0], ["B", 1.0]]

# no base unit, so code 0 turns no output on
no_base = [["P", 0.0, 0.0], ["4", 1.0, 0.0]]
