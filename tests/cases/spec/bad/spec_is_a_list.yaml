# expect: (top)
# the spec is a list
- kit: sky130A
- cells: []
