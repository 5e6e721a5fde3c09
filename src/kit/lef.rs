use anyhow::{bail, Result};

pub fn cell_area(lef_text: &str, cell: &str, file: &str) -> Result<f64> {
    let mut macro_line = None;

    for (index, line) in lef_text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(start) = macro_line else {
            if words.as_slice() == ["MACRO", cell] {
                macro_line = Some(index + 1);
            }
            continue;
        };

        match words.as_slice() {
            ["SIZE", width, "BY", height, ";"] => {
                let (Ok(width), Ok(height)) = (width.parse::<f64>(), height.parse::<f64>()) else {
                    bail!("{}:{}: cannot read SIZE of {}", file, index + 1, cell);
                };
                if width <= 0.0 || height <= 0.0 {
                    bail!("{}:{}: {} has an empty SIZE", file, index + 1, cell);
                }
                return Ok(width * height);
            }
            ["END", name] if *name == cell => bail!("{}:{}: MACRO {} has no SIZE", file, start, cell),
            _ => {}
        }
    }

    match macro_line {
        Some(start) => bail!("{}:{}: MACRO {} is not closed", file, start, cell),
        None => bail!("{}: no MACRO {}", file, cell),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn fixture() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/cells.lef")).unwrap()
    }

    #[test]
    fn areas() {
        let text = fixture();
        let dfrtp = cell_area(&text, "sky130_fd_sc_hd__dfrtp_4", "cells.lef").unwrap();
        let clkbuf = cell_area(&text, "sky130_fd_sc_hd__clkbuf_8", "cells.lef").unwrap();
        assert!((dfrtp - 28.7776).abs() < 1e-9, "{dfrtp}");
        assert!((clkbuf - 13.7632).abs() < 1e-9, "{clkbuf}");
    }

    #[test]
    fn missing_macro_or_size_fails() {
        let text = fixture();
        let error = cell_area(&text, "sky130_fd_sc_hd__nokit_1", "cells.lef").unwrap_err().to_string();
        assert_eq!(error, "cells.lef: no MACRO sky130_fd_sc_hd__nokit_1");

        let sizeless = text.replace("  SIZE 5.060 BY 2.720 ;\n", "");
        let error = cell_area(&sizeless, "sky130_fd_sc_hd__clkbuf_8", "cells.lef").unwrap_err().to_string();
        assert_eq!(error, "cells.lef:1: MACRO sky130_fd_sc_hd__clkbuf_8 has no SIZE");
    }
}
