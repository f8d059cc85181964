# Faults put into the frozen two-array slot list, each by replacing one text
# that occurs exactly once; match is what the refusal must say

[input_leg]
find  = "B,12.7650,23.9100"
put   = "P,12.7650,23.9100"
match = "symbol 'P'"

[text_position]
find  = "B,12.7650,23.9100"
put   = "B,12.7650,high"
match = "not a number"

[nan_position]
find  = "B,12.7650,23.9100"
put   = "B,nan,23.9100"
match = "not a finite number"

[short_row]
find  = "B,12.7650,23.9100"
put   = "B,12.7650"
match = "is not symbol,x,y"

[repeated]
find  = "B,12.7650,23.9100"
put   = "B,4.4750,23.9100"
match = "sits on line 5"

[past_right_edge]
find  = "D,137.1150,0.9100"
put   = "D,153.0360,0.9100"
match = "outside the outline"

[past_bottom_edge]
find  = "D,137.1150,0.9100"
put   = "D,137.1150,-1.3410"
match = "outside the outline"

[bit_1_short]
find  = "1,70.7950,23.9100"
put   = "B,70.7950,23.9100"
match = "bit 1 has 1 units and bit 0 1"

[bit_0_long]
find  = "B,12.7650,23.9100"
put   = "0,12.7650,23.9100"
match = "bit 1 has 2 units and bit 0 2"

[no_header]
find  = "symbol,x,y"
put   = "kind,x,y"
match = "header symbol,x,y"

[no_outline]
find  = "# The cell outline is 154.375 um by 36.135 um."
put   = "# The cell outline was not recorded."
match = "0 lines give the cell outline"

[two_outlines]
find  = "D dummy."
put   = "D dummy.\n# The cell outline is 150 um by 30 um."
match = "2 lines give the cell outline"

[text_outline]
find  = "154.375 um by 36.135 um"
put   = "154.375 um by tall um"
match = "not a pair of numbers"

[zero_outline]
find  = "154.375 um by 36.135 um"
put   = "0 um by 36.135 um"
match = "not a positive size"

# Slots just inside the outline, which must be read
[inside_right_edge]
find  = "D,137.1150,0.9100"
put   = "D,153.0340,0.9100"

[inside_bottom_edge]
find  = "D,137.1150,0.9100"
put   = "D,137.1150,-1.3390"
