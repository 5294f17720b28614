# CONVEYOR MODEL
.PHONY: model

model: build/model/ccii.osdi

build/model/ccii.osdi: model/ccii.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }

# Every configuration loads the model through [spice] osdi, so each target that runs signoff needs it.
# All of them ask for the netlists, which therefore bring the model along.
netlists: model
