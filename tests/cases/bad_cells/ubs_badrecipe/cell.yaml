name: ubs_badrecipe
inputs: [A]
outputs: {Y: "!A"}
ports: [Y, A, VDD, VSS]
