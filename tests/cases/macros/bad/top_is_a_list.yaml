# expect: (top)
# the document is a list, not a mapping
- name: ilbend_spine
- kit: sky130A
