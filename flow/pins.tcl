# Sequencer pin sides

# Inputs face the clock source and outputs face the stage's switches
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
