use anyhow::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

fn keyword(line: &str, word: &str) -> bool {
    line.split_whitespace().next().is_some_and(|first| first.eq_ignore_ascii_case(word))
}

// slice the block by byte offset so that every line, continuation lines
// included, reaches the deck as shipped
pub fn extract_subckt(spice_text: &str, cell: &str, file: &str) -> Result<Subckt> {
    let mut offset = 0;
    let mut start = None;
    let mut ports = Vec::new();
    let mut in_header = false;

    for (index, line) in spice_text.split_inclusive('\n').enumerate() {
        let line_start = offset;
        offset += line.len();

        let Some((begin, line_number)) = start else {
            let mut words = line.split_whitespace();
            if keyword(line, ".subckt") && words.nth(1) == Some(cell) {
                start = Some((line_start, index + 1));
                ports.extend(words.map(String::from));
                in_header = true;
            }
            continue;
        };

        if in_header {
            if let Some(rest) = line.trim_start().strip_prefix('+') {
                ports.extend(rest.split_whitespace().map(String::from));
                continue;
            }
            in_header = false;
        }

        if keyword(line, ".ends") {
            return Ok(Subckt { name: cell.to_string(), ports, text: spice_text[begin..offset].to_string() });
        }
        if keyword(line, ".subckt") {
            bail!("{}:{}: subckt {} has no .ends before line {}", file, line_number, cell, index + 1);
        }
    }

    match start {
        Some((_, line_number)) => bail!("{}:{}: subckt {} has no .ends", file, line_number, cell),
        None => bail!("{}: no subckt {}", file, cell),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn read(path: &str) -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(path)).unwrap()
    }

    #[test]
    fn extracts_clkbuf_8() {
        let text = read("fixtures/kit/cells.spice");
        let subckt = extract_subckt(&text, "sky130_fd_sc_hd__clkbuf_8", "cells.spice").unwrap();
        assert_eq!(subckt.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert!(subckt.text.starts_with(".subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X\n"));
        assert!(subckt.text.ends_with(".ends\n"));
        assert!(text.contains(&subckt.text));
        assert_eq!(subckt.text.lines().filter(|line| line.starts_with('X')).count(), 20);
    }

    #[test]
    fn keeps_continued_ports() {
        let text = read("fixtures/kit/cells.spice");
        let subckt = extract_subckt(&text, "sky130_fd_sc_hd__sdfbbn_1", "cells.spice").unwrap();
        let ports = "CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q Q_N";
        assert_eq!(subckt.ports.join(" "), ports);
        assert!(subckt.text.lines().nth(1).unwrap().starts_with("+ Q Q_N"));
        assert!(text.contains(&subckt.text));
    }

    #[test]
    fn unknown_cell_fails() {
        let text = read("fixtures/kit/cells.spice");
        let error = extract_subckt(&text, "sky130_fd_sc_hd__nokit_1", "cells.spice").unwrap_err().to_string();
        assert_eq!(error, "cells.spice: no subckt sky130_fd_sc_hd__nokit_1");
    }

    #[test]
    fn unterminated_fails() {
        let text = read("cases/kit/unterminated.spice");
        let error = extract_subckt(&text, "sky130_fd_sc_hd__clkbuf_8", "unterminated.spice").unwrap_err().to_string();
        assert!(error.starts_with("unterminated.spice:1:"), "{error}");
        let error = extract_subckt(&text, "sky130_fd_sc_hd__sdfbbn_1", "unterminated.spice").unwrap_err().to_string();
        assert!(error.starts_with("unterminated.spice:23:"), "{error}");
    }
}
