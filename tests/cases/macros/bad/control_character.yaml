# expect: yaml
# a control character (BEL) that YAML does not allow
name: ilbend_spine
