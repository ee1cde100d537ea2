# xschem hands a --script no arguments, so the schematic and the picture
# come in the environment.
xschem load $env(SCHEMATIC_FILE)
xschem zoom_full
xschem print svg $env(SCHEMATIC_PICTURE)
