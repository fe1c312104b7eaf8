from .bench import log_tables, main, table

RF_HZ = 2.0e9


def measure(folder):
    tables = log_tables(folder)
    rf = table(tables, "pair").amplitude(RF_HZ)
    quad = table(tables, "quad").mean
    # the quad must carry at least 1.5 times the rf current peak as dc
    return {"pair_rf_ma": rf, "quad_dc_ma": quad, "quad_dc_over_rf": quad / rf}


if __name__ == "__main__":
    main(measure)
