include = "tests/cases/schematic_gate/self.toml"
