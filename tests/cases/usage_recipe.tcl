# ==============================================================================
#  usage_recipe.tcl    Recipe of a made-up gate for the recipe reader
# ==============================================================================

# The call runs over three lines
od::synth sabl -fn {A|B} -name usage_or2_x1 \
    -order {B A} -precharge dual \
    -wn 1.10
