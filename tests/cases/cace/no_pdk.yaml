# ----------------------------------------------------------------------------
# no_pdk.yaml  Datasheet without its PDK, which CACE refuses with exit 0
# ----------------------------------------------------------------------------

name: aartil_ota
description: Test case of cace_smoke.py

cace_format: 5.2

paths:
  root: ../../..
  schematic: cells/aartil_ota
  templates: benches
  netlist: build/tests/cace_smoke/netlist
  runs: build/tests/cace_smoke/runs

parameters:
  ac:
    spec:
      idd_ua:
        maximum:
          value: 50
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
