# expect: file
# a description with nothing but this comment
