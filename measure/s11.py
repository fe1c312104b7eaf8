from .bench import main


def measure(folder):
    return {}


if __name__ == "__main__":
    main(measure)
