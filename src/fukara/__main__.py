from fukara.cli import main

main(prog_name="fukara")
