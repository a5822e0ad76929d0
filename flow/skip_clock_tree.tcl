# Clock tree step

# Leave SCK unbuffered. It has three sinks, and the block must hold no kit logic cells.
set_cts_config -skip_nets SCK
