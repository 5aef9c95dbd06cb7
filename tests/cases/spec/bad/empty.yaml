# expect: file
# a spec with nothing but this comment
