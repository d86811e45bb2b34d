# ----------------------------------------------------------------------------
# no_template.yaml  Datasheet whose parameter names a missing template
# ----------------------------------------------------------------------------

name: aartil_ota
description: Test case of cace_smoke.py
PDK: sky130A
cace_format: 5.2

paths:
  root: ../../..
  schematic: cells/aartil_ota
  templates: tests/cases/cace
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
        template: absent.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
