name = "corpus"
[library]
cells = ["one", "two"]
