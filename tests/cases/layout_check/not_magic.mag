not a layout at all
