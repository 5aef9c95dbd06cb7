# expect: (top)
# the document is one word
ilbend_spine
