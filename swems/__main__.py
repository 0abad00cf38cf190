from swems.cli import run

run()
