use crate::error::Result;
use std::path::PathBuf;

pub struct Request {
    pub victim: Option<String>,
    pub aggressor: Option<String>,
    pub len: Option<String>,
    pub layer: Option<String>,
    pub width: Option<f64>,
    pub space: Option<f64>,
    pub corner: String,
    pub segments: usize,
    pub decks: Option<PathBuf>,
    pub case: Option<String>,
    pub out: PathBuf,
}

pub fn run(request: Request) -> Result<()> {
    let _ = request;
    unimplemented!()
}
