import sys

# stands in for ngspice -p: echoes, answers every meas with its value from the decision table,
# and records the alter commands it was sent
decisions = {"right": (1.08, 0.0), "flipped": (0.0, 1.08), "garbled": ("nan", 0.0)}
state = "right"
mode = sys.argv[1]
with open(sys.argv[2] + ".commands", "w") as log:
    for line in sys.stdin:
        command = line.strip()
        log.write(command + "\n")
        log.flush()
        if command.startswith("alter") and "[ 0 0 1 0 ]" not in command:
            state = mode
        elif command.startswith("alter"):
            state = "right"
        elif command.startswith("echo"):
            print(command[5:].strip('"'), flush=True)
        elif command.startswith("meas"):
            name = command.split()[2]
            if mode == "exit" and state == "exit":
                sys.exit(1)
            q_p, q_n = decisions.get(state, decisions["right"])
            value = {"t_edge": 3.8e-9, "t_phi2": 4.0e-9, "t_end": 6.3e-9, "q_p": q_p, "q_n": q_n}[name]
            print(f"{name:20}=  {value}", flush=True)
        elif command == "quit":
            break
