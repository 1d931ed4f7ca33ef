name: ubs_badyaml
inputs: [A, B
outputs: {Y: "!(A&B)"}
