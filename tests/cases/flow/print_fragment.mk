# Prints the variables of a flow fragment, for tests/test_flow.py
# Run as: make -s -f print_fragment.mk FRAGMENT=path/to/glint_celem.mk print-VARIABLE ...

# Set entries of a user's own, which the fragment must keep
export ADDITIONAL_LEFS = /user/own.lef
export ADDITIONAL_GDS = /user/own.gds
export ADDITIONAL_TYP_LIBS = /user/own_typ.lib
export DONT_USE_CELLS = user_own_cell

include $(FRAGMENT)

print-%:
	@echo '$*=$($*)'
