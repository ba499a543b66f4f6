* yards timed path playback
.lib @MODELS@ @SECTION@
.temp @TEMPERATURE@
.options klu
@INCLUDES@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0

@SOURCES@

@INSTANCES@

@LOADS@

.control
@CONTROL@
quit
.endc
.end
