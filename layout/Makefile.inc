# Layout rules

# Draw the input pair
build/mag/eng_pair.mag: build/size/eng_pair.tcl layout/eng_pair.tcl layout/lib.tcl | tools
	QUISE_SIZE=build/size/eng_pair.tcl QUISE_OUT=build/mag $(MAGIC) layout/eng_pair.tcl </dev/null

# Draw the preamplifier around the pair
build/mag/eng_preamp.mag: build/size/eng_preamp.tcl build/mag/eng_pair.mag layout/eng_preamp.tcl layout/lib.tcl | tools
	QUISE_SIZE=build/size/eng_preamp.tcl QUISE_OUT=build/mag $(MAGIC) layout/eng_preamp.tcl </dev/null

# Draw the high-pass core
build/mag/eng_hpcore.mag: build/size/eng_hpcore.tcl layout/eng_hpcore.tcl layout/lib.tcl | tools
	QUISE_SIZE=build/size/eng_hpcore.tcl QUISE_OUT=build/mag $(MAGIC) layout/eng_hpcore.tcl </dev/null

# Check the pair's rings and the dummies of every matched group
check-layout: build/mag/eng_pair.mag build/mag/eng_preamp.mag build/mag/eng_hpcore.mag
	QUISE_MAG=build/mag/eng_pair.mag $(MAGIC) layout/check_pair.tcl </dev/null
	QUISE_MAG=build/mag/eng_preamp.mag $(MAGIC) layout/check_preamp.tcl </dev/null
	QUISE_MAG=build/mag/eng_hpcore.mag $(MAGIC) layout/check_hpcore.tcl </dev/null
