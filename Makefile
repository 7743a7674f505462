# doorpulse build

CELLS  := oneshot dco_ring dco_dac dco_caps mask_generator predriver driver dcblock decap
NETDIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CORNER ?= typical

.PHONY: all netlist run test signoff clean dco-range dco-pushing mask-window

all: netlist

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Netlist one leaf cell
# xschem comments out the top-level .subckt lines, so they are restored here.
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(NETDIR) -N $*.raw.spice $*.sch >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(NETDIR)/$*.raw.spice > $@
	@rm -f $(NETDIR)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

clean:
	rm -rf build
